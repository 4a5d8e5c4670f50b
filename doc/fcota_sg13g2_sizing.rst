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

In this release the sizer finds no SG13G2 design. It stops with

::

    empsize: pcascode compliance: no gm/ID and L gives 50 mV of VDS - VDSAT at every point (best 38 mV)

so ``designs/ihp-sg13g2/fcota.toml`` is not written and the netlist cannot be emitted. The cause is the cascode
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

Checks
------

- ``tests/test_size.py`` and ``tests/test_sizecheck.py`` pass on the small SKY130 tables with the reproduction of
  ``tests/cases/size/fcota_small.toml`` unchanged.
- On the tables of ``make lut`` the SKY130 sizer gives the same design point as the code before this change. Both
  differ from the committed ``designs/sky130A/fcota.toml`` (tail 50/1 against 40/1), which is older than the
  current sizer and tables.
- ``tests/test_size_sg13g2.py`` runs the sizer on SG13G2 on the committed small tables (tt, ss and ff). The test
  that expects a design point is on the list of known misses.
- ``python3 -m empsize.sizecheck --kit ihp-sg13g2 --spec specs/fcota_sg13g2.toml --jobs 4`` stops at the sizer with
  the message above, so no loop-bench run is made.
