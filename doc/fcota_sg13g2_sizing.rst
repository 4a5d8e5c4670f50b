Folded cascode on SG13G2: sizing
================================

Design
------

The SG13G2 OTA is meant to be the folded cascode of SKY130 (NMOS input pair, PMOS sources and cascodes, NMOS
low-voltage cascode mirror) at 1.2 V (1.08 to 1.32 V) with a 2 pF load, biased by the SG13G2 cgmbias at code 7. The
tail is a copy of the bias M1 (4/1) and each PMOS source a copy of M3 (10/1, two fingers). The cascode gates take
NCAS and PCAS of the bias cell. The design inputs are in ``specs/fcota_sg13g2.toml`` and the sizer is run by

::

    python3 -m empsize size fcota --kit ihp-sg13g2 --spec specs/fcota_sg13g2.toml

The limits are those of SKY130 and are not changed. The targets are ours: 14 MHz, 63 dB, a PMOS-side output
resistance three times the NMOS side, 50 mV of VDS - VDSAT on every current source and cascode.

The sizer no longer holds any bias point of its own. The node voltages that it starts from and the VDS and VSB at
which it reads gm/ID (input pair, cascodes, mirror) are given in the ``[levels]`` section of each specification,
and the table devices are named by the kit's ``[lut.devices]``. The SKY130 specification carries the values that
were in the code, so the SKY130 design point is unchanged (see Checks).

In this release the sizer finds no SG13G2 design. Before the booster it stopped with

::

    empsize: pcascode compliance: no gm/ID and L gives 50 mV of VDS - VDSAT at every point (best 38 mV)

so ``designs/ihp-sg13g2/fcota.toml`` is not written by the sizer (see Sizing with the booster). The cause is the cascode
levels of the bias cell, not the gain of the devices.

Cascodes against the bias levels
--------------------------------

The bias levels are from ngspice runs of the SG13G2 cgmbias at code 7 (the sizer's bias runs):

.. list-table:: Bias levels that bound the cascodes
   :header-rows: 1

   * - Level
     - Lowest
     - Highest
   * - VDD - PCAS
     - 0.590 V (ss, 1.08 V, -55 degC)
     - 0.775 V (ss_rlow_lv, 1.08 V, 125 degC)
   * - NCAS
     - 0.404 V (ff_rhigh, 1.08 V, -55 degC)
     - 0.762 V (ss_rlow, 1.32 V, 125 degC)
   * - Core current
     - 3.18 uA (ss, -55 degC)
     - 14.0 uA (ff, 125 degC)

VDD - PCAS and NCAS rise by 0.19 V and 0.36 V from cold to hot, because the cascode diodes of the bias run in strong
inversion. The gate-source voltage of an OTA cascode falls with temperature, so the folding nodes and the mirror
drains move the wrong way and no single size holds both ends.

PMOS side. The source VDS is (VDD - PCAS) - VSG of the cascode. Cold, at ss, even a 400/4 um cascode at gm/ID 26
leaves the source 0.140 V against a VDSAT of 0.101 V. Hot, at ss_rlow_lv, the folding node falls to 0.726 V and the
cascode keeps 0.186 V against 0.154 V at an output of 0.54 V. The best margin is 38 mV at a common mode of 0.5 VDD.

NMOS side. The diode-connected side of the mirror needs VGS of the mirror above the VDSAT of both the mirror and
its cascode. No L from 0.5 to 4 um and no gm/ID from 8 to 26 gives even 0 mV at every point:

- at ff_rhigh, -55 degC (L 1 um) the mirror drain is 0.136 V against a VDSAT of 0.147 V (-10 mV),
- at ff_rhigh, 125 degC (L 2 um) the mirror has -14 mV and the cascode -20 mV, with VDSAT of 0.322 V and 0.181 V.

Note that the VDSAT of the PSP tables (``vdss``) is 0.2 to 0.33 V at 125 degC in moderate inversion, well above the
few thermal voltages at which a weak-inversion device saturates. A softer compliance measure would move these
margins, but the tables give no other figure today.

Gain
----

From the full tables at gm/ID 12, gm/gds of the two devices is:

.. list-table:: gm/gds at gm/ID 12, VSB 0
   :header-rows: 1

   * - Device, VDS
     - L 1 um
     - L 2 um
     - L 4 um
   * - sg13_lv_nmos, 0.2 V, ss 125 degC
     - 15
     - 18
     - 22
   * - sg13_lv_nmos, 0.2 V, ss -55 degC
     - 20
     - 24
     - 29
   * - sg13_lv_nmos, 0.3 V, ss 125 degC
     - 20
     - 25
     - 31
   * - sg13_lv_pmos, 0.3 V, tt 27 degC
     - 67
     - 105
     - 163

A 4 um NMOS mirror and cascode gain only a fifth over 2 um, while 0.1 V more VDS gains as much, so the NMOS side
wants headroom before length. The SG13G2 choices therefore reach 4 um (the end of the table grid), and the grid was
not extended, because the sizer stops on compliance before the gain decides anything.

With the compliance target set below zero (-50 mV) to see the gain alone, the tables give a worst-point DC gain of
45 to 48 dB over the NMOS lengths 0.5 to 4 um, because the devices at the knee set it. The folded cascode on these
bias levels cannot hold 60 dB at every corner.

Input pair
----------

The input VGS of ``sg13_lv_nmos`` at gm/ID 20, L 1 um, VDS 0.5 V and VSB 0.15 V is 0.283 V at tt and 27 degC and
0.411 V at ss and -55 degC. We keep the NMOS pair, since a PMOS pair would change the topology, and set the input
common mode from the sizer's runs:

.. list-table:: Worst margins against the input common mode (full tables, cascode gm/ID up to 26)
   :header-rows: 1

   * - Common mode (VDD)
     - Tail VDS - VDSAT
     - PMOS source and cascode VDS - VDSAT
   * - 0.40
     - 6 mV (gm/ID 26, L 2 um)
     - not reached
   * - 0.45
     - 30 mV or more
     - 43 mV
   * - 0.50
     - 50 mV or more
     - 38 mV
   * - 0.55
     - 50 mV or more
     - 13 mV
   * - 0.60
     - 50 mV or more
     - -14 mV

A higher common mode gives the tail and the NMOS stack more room but takes it from the PMOS cascode hot, and a lower
one starves the tail cold. The specification takes 0.5 VDD, the only value at which the tail holds 50 mV and the
PMOS side comes within 12 mV of it. The loop bench also drives the input at VDD/2.

Remedies
--------

These runs were made on the full tables with ``--jobs 4``:

- common mode 0.40 to 0.60 VDD: see the table above,
- PMOS cascode gm/ID up to 26: the PMOS margin rises from 29 mV to 38 mV at 0.5 VDD,
- compliance target 30, 20, 10 and 0 mV: the NMOS cascode still fails at every length,
- NMOS lengths up to 4 um: no change to the compliance, up to 2 dB of gain.

Another split of the currents does not help the compliance, because the limit is the operating region of the
cascodes and mirror, not their gm/gds. Cascode levels that track the OTA's own cascodes help the compliance, and
the attempt below shows that the gain is then the limit.

Generator resized for the OTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We resized the cascode generator of cgmbias for this OTA in a trial (branch ``cascode-sg13g2``, commit e818a07),
kept off the committed design: MC1 15/1, MC2 0.465/0.75, MC3 8/1 and MC4 3.24/0.5, with the mirror choices down to
gm/ID 5. Each diode then runs at a current density near that of the OTA device it biases. On that commit
``python3 -m empsize.study headroom --kit ihp-sg13g2`` still passed (least 81 mV, MC1 at ``ss_rlow_lv`` and
125 degC), ``signoff sim signoff/fcota_sg13g2.toml startup bias --samples 0 -j 4`` held the schematic rows (start
ratio 0.9993 or more, gm spread 0.92 to 1.38 %), and the sizer's bias runs put NCAS at 0.443 to 0.817 V and
VDD - PCAS at 0.529 to 0.755 V. ``python3 -m empsize size fcota --kit ihp-sg13g2 --spec specs/fcota_sg13g2.toml
--jobs 4`` on the full tables gave (the 30 mV row with the compliance target changed in a copy of the
specification):

.. list-table::
   :header-rows: 1

   * - Compliance target
     - PMOS side, worst
     - NMOS side, worst
     - Result
   * - 50 mV (specification)
     - 59 mV (gm/ID 26, L 0.5 um)
     - under 50 mV at every L
     - stops on the NMOS cascode compliance
   * - 30 mV (trial)
     - 49 mV (gm/ID 24, L 0.5 um)
     - 33 mV (L 2 um, mirror gm/ID 6)
     - stops on the gain, 44.1 dB at the worst point

The NMOS side is bound by MC1 of the bias, which must keep its own 50 mV at ``ss_rlow_lv`` and 125 degC, so NCAS
cannot reach the 0.84 V that the NMOS cascode wants there. The generator also drew 3.5 times the core current, and
the bias cell alone took 83 uA at ff and 125 degC. Because the gain stays at 44 to 46 dB whatever the levels, the
trial was not kept. The open item of this OTA on SG13G2 is its DC gain, which needs another output stage rather
than other levels. ``doc/fcota_sg13g2_remedies.rst`` compares a boosted NMOS output cascode, two-stage designs and
other splits of the folded cascode with ideal bias.

Sizing with the booster
-----------------------

The specification now sets ``booster = true`` in ``[choices]``, so the sizer models the boosted folded cascode of
``doc/fcota_sg13g2_remedies.rst`` (With the bias cell). The SKY130 specification has no such key and sizes as
before. With the booster the sizer works as follows:

- The diode side of the NMOS mirror has no cascode, so MCP1 drains into the diode node and both mirror drains sit
  at the mirror VGS.
- The booster (MB) takes the mirror's length and current density. Its load (MBL) is one finger of the bias device
  M3 on PBIAS, so its current is half the M3 current at each point.
- The output resistance of the NMOS side is that of the plain cascode with the cascode's gm multiplied by
  1 + A, where A = gm/(gds + gds of the load) of the booster. At tt and 27 degC A is 30 to 40 on these sizes.
- The supply figure adds the booster branch to the two PMOS sources and the bias cell.
- The unity-gain frequency and the phase margin come from the loop gain gm(in) Z(f)/(1 + jf/f(fold)), where Z is
  the PMOS side, the boosted NMOS side and the output capacitance in parallel. The booster's gain rolls off as
  A/(1 + jf/f(b)), with f(b) the output conductance of the booster and its load over the capacitance of G2 (the
  cascode's cgg, both drains and their junctions). This gives the doublet of the boosted cascode. The capacitance
  of the mirror drain (Y2) and the mirror pole of the diode side are left out.
- Because the booster makes the NMOS side far larger, ``rout_ratio`` is the NMOS side over the PMOS side, so the
  PMOS side sets the output resistance. The gain at tt is computed at every temperature of the specification, and
  its peak-to-peak value is checked against ``gain_var_db`` (2.5 dB, limit 3 dB) before the gain target, because
  no choice of the NMOS side can move it.

Every current of these figures follows the core current of cgmbias at each corner and temperature, from the
sizer's own bias runs at the specification's code. The core current runs from 3.18 uA (ss, -55 degC) to 14.0 uA
(ff, 125 degC) at code 7.

On the tables of ``make lut``

::

    python3 -m empsize size fcota --kit ihp-sg13g2 --spec specs/fcota_sg13g2.toml --jobs 2

still stops first on the PMOS cascode:

::

    empsize: pcascode compliance: no gm/ID and L gives 50 mV of VDS - VDSAT at every point (best 38 mV)

With ``compliance_v = 0.03`` in a copy of the specification (the same command on the copy) the PMOS cascode keeps
33 mV and the sizer stops on the gain variation:

::

    empsize: DC gain variation at tt, -55 to 125 C (dB): 11.63 against <= 2.5 (gain 77.7 dB cold, 66.1 dB hot); as
    the core current of cgmbias rises 2.43 times, the output resistance of the PMOS side, which sets the gain,
    moves -13.3 dB, that of the NMOS side -11.1 dB and the input gm +1.5 dB: a bias whose current holds over
    temperature, or a PMOS side whose output resistance does not fall with the current, would help

The study found 11.79 dB at code 7 over 19 temperatures on its own sizes, so the prediction agrees with the
simulation and the sizer stops where the design does. No SG13G2 design point is written. The worst DC gain of
those candidates is 60.1 to 60.7 dB, which would also miss the 63 dB target.

Listed misses
~~~~~~~~~~~~~

The gain variation and the compliance of both cascode sides are out of reach on this bias cell (design review B1,
B2 and H6), so the specification lists them in ``[misses]``, each under its row of ``signoff/pending``
(``fcota_sg13g2:spec:gain_variation`` and ``empsize:size:fcota``, whose reason begins with ihp-sg13g2). A listed target is still computed
and checked. Where it misses, the sizer goes on with the choice that comes closest and writes the miss into the
design point's header. The sizer fails where a listed row is not on ``signoff/pending`` and where a listed target
is met, so the list cannot outlive the miss. Only the gain variation and the compliance of the tail, the PMOS
side and the NMOS side may be listed. The SKY130 specification lists nothing.

With a listed compliance miss on the PMOS side, the cascodes are tried most margin first, and the first whose
NMOS sides keep the folding pole at ``fold_pole_ratio`` times the unity-gain frequency is taken, because the
cascode with the most margin is long and loads the folding node. With a listed miss on the NMOS side, the NMOS
side with the most margin among those that meet the gain and output resistance targets is taken.

With the committed specification, the command above on the tables of ``make lut`` now stops on the gain target:

::

    PMOS cascode: gm/ID 22 at L 4 um, worst margin 38 mV
    PMOS cascode: gm/ID 22 at L 2 um, worst margin 36 mV
    PMOS cascode: gm/ID 24 at L 0.5 um, worst margin 33 mV
    empsize: output resistance: no NMOS side gives both 63 dB and 3 times the output resistance of the PMOS side
    (best 60.7 dB, ratio 40.60)

The 4 um and 2 um PMOS cascodes leave the folding pole at 1.34 times the unity-gain frequency or less. With
the 0.5 um cascode, the worst DC gain of every NMOS side is 52.7 to 60.7 dB, under the 63 dB target, which keeps
3 dB over the 60 dB limit. The committed design, with the same 0.5 um PMOS cascode length, gives 60.06 dB at
ss_rlow_lv and 125 degC on the schematic. So on this bias cell at 1.2 V the boosted folded cascode can hold either
its gain margin or its folding pole, not both, and no SG13G2 design point is written. We did not lower the gain
target to get one. A supply current that holds over temperature, or a gain stage that does not rest on the
cascoded PMOS side, is needed first (design review H7).

Sizer against the study deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python benches/study/fcota_sg13g2/sizer_run.py --code 3 --jobs 2`` gives the sizer's figures of the
``fcgb_bias.sp`` sizes at every point of the specification, and the deck itself is run by ``bias_run.py ...
fcgb_bias.sp tt 27 3`` and ``ss_rlow_lv 125 3``. Both are at code 3, the chosen code of these corners, and on the
full tables.

.. list-table:: Sizer against fcgb_bias.sp, code 3
   :header-rows: 1

   * - Figure
     - Point
     - Sizer
     - Deck
     - Error
   * - DC gain (dB)
     - tt, 27 degC
     - 73.5
     - 73.1
     - +4.7 % as a ratio
   * - Unity-gain frequency (MHz)
     - tt, 27 degC
     - 21.5
     - 23.0
     - -6.5 %
   * - Supply current (uA)
     - tt, 27 degC
     - 61.3
     - 61.3
     - 0.0 %
   * - DC gain (dB)
     - ss_rlow_lv, 125 degC
     - 61.9
     - 61.4
     - +5.9 % as a ratio
   * - Unity-gain frequency (MHz)
     - ss_rlow_lv, 125 degC
     - 21.8
     - 23.6
     - -7.6 %
   * - Supply current (uA)
     - ss_rlow_lv, 125 degC
     - 100.1
     - 100.2
     - -0.1 %

The supply holds, and the gain misses 5 % by under 1 % at ss_rlow_lv. The unity-gain frequency is 6.5 to 7.6 %
low. Note that the deck holds INN at AC ground, so the gate load of the input device (0.39 pF at tt, which the
sizer adds for the buffer) is absent there. The sizer's phase margin (82 to 84 deg) is far above the deck's 65.8
and 66.1 deg, because the mirror pole and the Y2 node are not modelled. The margin is reported, not checked. At
code 7 the sizer gives 11.36 dB of gain variation at tt from its three temperatures, against 11.79 dB in the
study.

Checks
------

- ``tests/test_size.py`` and ``tests/test_sizecheck.py`` pass on the small SKY130 tables with the reproduction of
  ``tests/cases/size/fcota_small.toml`` unchanged.
- On the tables of ``make lut`` the SKY130 sizer gives the same design point as the code before this change. Both
  differ from the committed ``designs/sky130A/fcota.toml`` (tail 50/1 against 40/1), which is older than the
  current sizer and tables.
- ``tests/test_size_sg13g2.py`` runs the sizer on SG13G2 on the committed small tables (tt, ss and ff). The test
  that expects a design point is on the list of known misses.
- ``tests/test_size_booster.py`` sizes a loosened copy (``tests/cases/size/fcota_sg13g2_booster.toml``) on the
  small tables. It holds the booster at the mirror's length and density, the boosted output resistance against a
  hand calculation from the tables' gm and gds, the booster branch in the supply, and a gain variation target just
  past and just inside the prediction.
- ``python3 -m empsize.sizecheck --kit ihp-sg13g2 --spec specs/fcota_sg13g2.toml --jobs 4`` stops at the sizer with
  the message above, so no loop-bench run is made.
