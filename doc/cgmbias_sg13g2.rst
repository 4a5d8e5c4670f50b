cgmbias: trimmable constant-gm bias on SG13G2
==============================================

Design
------

The SG13G2 cell is the beta-multiplier of ``doc/cgmbias.rst`` at 1.2 V (1.08 to 1.32 V), built from
``sg13_lv_nmos`` and ``sg13_lv_pmos``. The topology, the ports, the start-up circuit and the cascode generator are
those of SKY130. What differs is the string Rb, made of ``rhigh`` and ``rppd``, and the sizes. The design point is
``designs/ihp-sg13g2/cgmbias.toml``. The netlist is written by

::

    python3 -m empsize emit cgmbias --kit ihp-sg13g2 --out build/ihp-sg13g2/cgmbias --netlist-only

(``make all`` runs it). No layout is drawn on SG13G2 in this release, so every row is held on the schematic.

Rb runs from RS to VSS:

- seven ``rhigh`` units in bits of 1, 2 and 4, each bit shorted by an NMOS switch on the inverted trim bit,
- three more ``rhigh`` units that no code moves,
- seven ``rppd`` units in bits of 1, 2 and 4, each bit shorted by a switch on the trim bit,
- a fixed part of four ``rppd`` segments.

Trim bit k moves 2**k units from ``rppd`` to ``rhigh``, so the ``rhigh`` share of Rb runs from 13.7 % at code 0 to
45.7 % at code 7. Rb is 11.73 kohm at tt and 27 degC at every code.

Ports
-----

=================  =========  ============================================
Port               Direction  Function
=================  =========  ============================================
VDD, VSS           supply     1.2 V on SG13G2
TRIM0 to TRIM2     input      trim code, tied to VDD or VSS
NBIAS              output     gate of NMOS current sources (M1)
PBIAS              output     gate of PMOS current sources (M3)
NCAS, PCAS         output     cascode gates
=================  =========  ============================================

Devices
-------

Widths are totals. Every instance takes the parameters of the SG13_dev PCells and of the kit's LVS deck, as the
kit's xschem symbols write them: ``w``, ``l`` and ``ng`` on a MOS device, ``w``, ``l`` (in metres) and the bends
``b`` on a resistor. The form is set in the ``[netlist]`` section of ``empsize/kits/ihp-sg13g2.toml``.

==============  =====================  ================  ==  ==============================
Device          Role                   W/L (um)          ng  Nets
==============  =====================  ================  ==  ==============================
M1              core diode             4/1               1   NBIAS NBIAS VSS
M2              core, K = 4            16/1              4   PBIAS NBIAS RS
M3, M4          PMOS mirror            10/1              2   PBIAS or NBIAS, PBIAS, VDD
MSX0-2, MSH0-2  trim switches          48/0.13           8   across the units of bit k
MI0N to MI2P    trim inverters         0.5/0.13, 1/0.13  1   TRIMBk, TRIMk
MS1             start-up injector      0.3/1             1   PBIAS SU VSS
MS2             start-up sense         1/0.5             1   SU NBIAS VSS
MS3, MS4        start-up pull-ups      0.3/20            1   VDD to SU in series, gate NCAS
MC1, MC2        NCAS source and diode  5/1, 0.45/2       1   NCAS
MC3, MC4        PCAS source and diode  2/1, 0.8/1        1   PCAS
==============  =====================  ================  ==  ==============================

==============  ============  ======================  =======================
Resistor        Material      W x L (um)              R at 27 degC, tt (ohm)
==============  ============  ======================  =======================
RX0 to RX6      ``rhigh``     4 x 1.43 (trim unit)    536.1
RX7 to RX9      ``rhigh``     4 x 1.43 (fixed)        536.1
RH0 to RH6      ``rppd``      2 x 3.875 (trim unit)   536.0
RH7 to RH10     ``rppd``      1 x 5.92 (fixed)        1591.0
==============  ============  ======================  =======================

The resistances are those of ``empsize trim cgmbias --kit ihp-sg13g2 --bits 3``.

Sizing
------

Headroom
~~~~~~~~

At 1.08 V and -55 degC (ss) the core holds the diode M3, the saturation voltage of M2 and the drop across Rb,
about 0.62 V in all, so M2 keeps about 0.46 V above VDSAT. ``python3 -m empsize.study headroom --kit ihp-sg13g2``
runs one ``.op`` of the schematic at code 7 at ``ss_rlow_lv`` and 125 degC, ``ff_rhigh`` and -55 degC, and ss
and -55 degC, and fails below 50 mV of VDS - VDSAT on any core or cascode-generator device (design review T3). CI runs it. The
least margin of the committed point is 102 mV (MC3 at ``ss_rlow_lv`` and 125 degC). The cascode generator set the
diode widths: with the SKY130 shapes scaled down (MC2 0.3/2, MC4 0.6/2) MC3 fell to -96 mV there, and the diodes
were widened to 0.45/2 and 0.8/1.

The price is that the cascode gates sit close to NBIAS and PBIAS when cold: NCAS - NBIAS and PBIAS - PCAS are
0.11 V at ``ff_rhigh`` and -55 degC (``python3 -m empsize.study bias-points --kit ihp-sg13g2``). The SG13G2 OTA
must size its cascodes against these levels, and its sizer finds no cascode that does (design review H5,
``doc/fcota_sg13g2_sizing.rst``).

Core
~~~~

With an ideal zero-TC Rb the gm of the SG13G2 core falls with temperature at every size, unlike SKY130, where it
rises at short lengths (``python3 -m empsize.study core-length --kit ihp-sg13g2 --sizes 2/0.5,4/1,8/2,2/1,4/2,1/1``,
-6.4 % at 2/0.5 to -11.5 % at 1/1 from -55 to 125 degC). A falling gm asks for an Rb with a negative TC, and
``rhigh`` (-2300 ppm/K) against ``rppd`` (+80 to +125 ppm/K) reaches any of these drifts with a share of 20 to
40 %. The core length was therefore chosen for area and matching, 4/1 (M2 16/1), the middle of the sweep.
``python3 -m empsize.study first-sizing --kit ihp-sg13g2`` gives Rb = 10.0 kohm from equation 2.6 for 100 uS and
11.72 kohm once corrected by a run of the core.

Trim switches
~~~~~~~~~~~~~

Three switches are closed at any code. ``test_switch_resistance_under_one_percent_of_rb`` in
``tests/test_cgmbias_sg13g2.py`` simulates one switch at slow devices, 1.08 V, 125 degC and low resistors, with its
source above RS, and holds three of them under 1 % of the least Rb over the codes there. The first cut, 32/0.13,
gave 1.31 %.

Trim
----

``empsize trim cgmbias --kit ihp-sg13g2 --bits 3`` places the range as on SKY130 (``doc/constant_gm_study.rst``):
the optimum of every corner between codes 1 and 6, the chosen code within 10 % with both TC sets, and Rb at 27 degC
within 1 % over the codes. Both SG13G2 resistors are ``r3_cmc`` devices through OSDI, so ngspice keeps their model
TCs, and the command reports no dropped card. The simulated and the card TC sets are the same.

The prediction of a code's gm takes each part of the string at its own value at the corner, with the shares of
the typical corner, because the resistor corners move ``rhigh`` by about 24 % and ``rppd`` by about 10 %. The
corner optima then run from 18.4 % (ss) to 41.0 % (ff) of Rb in ``rhigh``, in shares at tt. A range that starts at
0 % must reach past 41 % with a code to spare, and every code then moves Rb at 27 degC at every corner but tt. The
placement keeps whole ``rhigh`` units out of the trim where no range from zero holds Rb, so that the range spans
the optima alone, and takes the number of units and the unit size that move Rb least. The committed string is that
placement. ``empsize trim cgmbias --kit ihp-sg13g2 --bits 3`` prints for it:

==========  ===========  ===============  ==============================
Corner      Chosen code  gm spread (%)    Rb at 27 degC over codes (%)
==========  ===========  ===============  ==============================
tt          3            1.36             0.02
ss          1            0.97             3.99
ff          6            0.97             5.21
ss_rlow     4            1.33             5.21
ff_rhigh    3            1.18             3.99
ss_rlow_lv  3            1.35             5.21
==========  ===========  ===============  ==============================

The chosen codes and spreads are predicted from the unit sweeps and the core with an ideal Rb. The core with the
kit's resistors agrees within 0.08 points (``python3 -m empsize.study constant-gm --kit ihp-sg13g2``,
``doc/constant_gm_study.rst``). The Rb rule misses at the wcs and bcs corners, and the miss stands on the pending
list as ``empsize:trim:cgmbias`` (``ihp-sg13g2: out of reach ...``). The trim command fails on a miss that the
list does not hold, and on a row that nothing misses under.

Three attempts
~~~~~~~~~~~~~~

Rb over the codes at the worst corner, each from ``empsize trim cgmbias --kit ihp-sg13g2 --bits 3`` with the string
of its row in the design point:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Rb over the codes
     - Code to spare
   * - Range from code 0 all ``rppd``, units of 966 ohm (``rhigh`` 2 x 1.245 um), the first design point
     - 9.54 %
     - holds
   * - Four ``rhigh`` units outside the trim, units of 444 ohm (``rhigh`` 4 x 1.165 um), placed with each part at
       its typical share at every corner
     - 4.21 %
     - broken at ss and ff once each part keeps its own value
   * - Five ``rhigh`` units outside the trim, units of 394 ohm (``rhigh`` 2 x 0.445 um), placed the same way
     - 2.86 %
     - broken at ss and ff once each part keeps its own value
   * - ``rhigh`` units 2 um wide, placed with the corrected prediction (three units outside the trim, 524 ohm,
       ``rhigh`` 2 x 0.625 um), from the trim's placement alone
     - 4.42 %
     - holds
   * - Three ``rhigh`` units outside the trim, units of 536 ohm (``rhigh`` 4 x 1.43 um), the committed point
     - 5.21 %
     - holds

The short units gain because a unit of few squares is mostly contact head, which moves less over the resistor
corners than the body. The corner move of ``rhigh`` over ``rppd`` is 13.4, 14.1, 14.5, 14.7 and 14.9 points for
units of 0.5, 1, 2, 4 and 8 um width at two and eight squares (``python3 -m empsize.study resistor-corners --kit ihp-sg13g2``). The committed units of
4 x 1.43 um (0.36 squares) take 4.6 times the area of the 2 x 0.625 um units for 0.8 points more of Rb over the
codes, and we kept them for the matching of the string. A unit of 0.22 squares is not a sound unit to match or to
draw. The 4.42 % row comes from ``empsize trim cgmbias --kit ihp-sg13g2 --bits 3`` with the design point changed to
the 2 um units of the row above, and was not built further.

The rule cannot hold with two materials whose corners differ. Rb moves by at least the share that the range must
span, (41.0 - 18.4) % x 7/5 = 31.6 % of Rb, times the 14.5-point difference of the materials, about 4.6 %, and
about 5 % once divided by the lower Rb of the bcs corner. Only a third material that moves with ``rppd`` over the
corners and carries a negative TC could hold 1 %, and SG13G2 has none (``rsil`` has a positive TC). At a resistor
corner the code moves the bias current by these few percent, on top of the 10 to 24 % that the corner itself moves
Rb. Every OTA row is taken at every code, so the SG13G2 OTA will carry this in its own rows.

Results
-------

Bias rows
~~~~~~~~~

``signoff/fcota_sg13g2.toml`` lists cgmbias with ``layout = ""``, its schematic, and the bias and startup benches
(``benches/ihp-sg13g2/bias.sp`` and ``startup.sp``). These hold the SG13G2 replica (M1's own size), the supply and
the least reference current, and include the shared body in ``benches/common/``. The SKY130 decks include the same
body. The rows are held on the schematic at every SG13G2 corner and at the project's corner ``ss_rlow_lv`` (slow
devices, low resistors, 1.08 V). Each row also stands on the pending list, because a row passes only on a layout.

The crossings that the corners leave out are ss with high resistors at 1.32 V, ff with low resistors at 1.08 V,
and ff with high resistors at 1.32 V. The bias bench sweeps -55 to 125 degC in every run, and the startup bench
runs at -55, 27 and 125 degC. Every crossing holds, so none is kept as a corner.

.. include:: cgmbias_sg13g2_results.rst

The figures of the new-seed draw and of the run of CI (seed fixed by signoff) are in the tables above. In both,
mismatch samples choose codes across the whole range, so some samples sit at an end of it.

The replica follows the cell in the bench deck, so the cell's devices take the first draws of a seed (``doc/cgmbias.rst``,
Bias). When the replica stood ahead of the cell, the fixed seed gave a worst of 3.74 % (sigma 0.648 %), and with the
replica after it 1.68 % (sigma 0.293 %). Both are draws of the same distribution, as 300 samples of each order show
(``signoff sim -j 6 --samples 300 signoff/fcota_sg13g2.toml bias --corner tt``, run outside CI on the schematic):

.. list-table:: 300 mismatch samples of the SG13G2 bias at tt, default seed
   :header-rows: 1

   * - Deck
     - Least (%)
     - Worst (%)
     - Sigma (%)
   * - replica after the cell, as committed
     - 0.366
     - 6.52
     - 0.591
   * - replica ahead of the cell, as before
     - 0.365
     - 6.28
     - 0.784

The worst of 300 samples is about four times the worst of the 30 that CI runs, so the row of 30 samples says less
about the tail than its figure suggests.

Differences from SKY130
-----------------------

- The supply is 1.2 V against 1.8 V, so every level sits lower and the cascode generator has less room when hot.
  The diodes of the generator are wider and the start levels of every ``.op`` come from the kit's
  ``[bias_start]`` section.
- The core's gm falls with temperature, so the trim adds ``rhigh`` (negative TC) to cancel it. On SKY130 it rises
  at the chosen length, and the trim adds ``res_xhigh_po`` for a weaker positive TC.
- ngspice keeps the model TC of both SG13G2 resistors, so the simulated and the card TC are the same and the
  card-TC bench ``biascard`` of SKY130 has no SG13G2 counterpart.
- The resistor corners move the two materials by different amounts, so Rb holds its value over the codes at tt
  alone (Trim).
- No layout in this release.

Open
----

- The Rb rule over the codes at the wcs and bcs corners (Trim), listed as out of reach.
- The cascode levels do not yet serve the OTA's cascodes on SG13G2 (design review H5).
- The layout on SG13G2 is the next release.
