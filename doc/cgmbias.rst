cgmbias: trimmable constant-gm bias on SKY130
=============================================

Design
------

cgmbias is the beta-multiplier of the wide-temperature thesis (Wide-Temperature Range CMOS Interface Circuits
for Capacitive MEMS Sensors, Section 2.2). M1 is a diode, M2 is K = 4 copies of M1 with the bias resistor Rb in
its source, and the PMOS mirror M3/M4 forces equal branch currents. To first order the gm of any NMOS that copies
M1 is then set by Rb alone, gm = 2 (1 - 1/sqrt(K)) / Rb = 1/Rb (thesis equation 2.6).

Rb is a series string from the source of M2 (net RS) to VSS:

- seven units of ``res_xhigh_po`` (5.73 x 0.76 um, 300 ohm each at 25 degC, see the resistor table), binary-weighted
  as bits of 1, 2 and
  4 units, each bit shorted by an NMOS switch whose gate is the inverted trim bit,
- seven units of ``res_high_po`` (5.73 x 4.015 um, 300 ohm each), weighted the same way, each bit shorted by a
  switch driven by the trim bit itself,
- a fixed part of four ``res_high_po`` segments (1.41 x 8 um, 2.12 kohm each).

Trim bit k therefore moves 2**k units from one material to the other. Rb is 10.58 kohm at code 7 (tt, 27 degC,
the string of ``tests/test_cgmbias.py``), and the two unit kinds differ by 0.1 % at 25 degC, so every code gives
the same Rb at room temperature. Code 0 puts all seven ``res_high_po`` units in the
string, code 7 all seven ``res_xhigh_po`` units, so the ``res_xhigh_po`` share of Rb runs from 0 to 20 %. The string
sits within 0.1 V of VSS (RS is 0.04 to 0.07 V in the operating-point table), so NMOS switches with their gates at
VDD or VSS are sufficient.

The start-up circuit is an injector MS1 that pulls PBIAS down while the sense device MS2 (gate on NBIAS) is off,
and two long PMOS pull-ups MS3 and MS4 in series whose gates sit on NCAS. Once the core runs, MS2 holds the
injector gate (net SU) near VSS and the pull-ups carry nanoamperes. The cascode generator feeds an NMOS diode MC2
from the PMOS copy MC1 (NCAS) and a PMOS diode MC4 from the NMOS copy MC3 (PCAS).

Ports
-----

=================  =========  ============================================
Port               Direction  Function
=================  =========  ============================================
VDD, VSS           supply     1.8 V on SKY130
TRIM0 to TRIM2     input      trim code, tied to VDD or VSS
NBIAS              output     gate of NMOS current sources (M1)
PBIAS              output     gate of PMOS current sources (M3)
NCAS, PCAS         output     cascode gates
=================  =========  ============================================

Devices
-------

The design point is ``designs/sky130A/cgmbias.toml``. Widths are totals.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W/L (um)
     - nf
     - Nets
   * - M1
     - core diode
     - 10/1
     - 1
     - NBIAS NBIAS VSS
   * - M2
     - core, K = 4
     - 40/1
     - 4
     - PBIAS NBIAS RS
   * - M3, M4
     - PMOS mirror
     - 20/2
     - 2
     - PBIAS or NBIAS, PBIAS, VDD
   * - MSX0 to MSX2
     - xhigh bit switches
     - 48/0.15
     - 8
     - across the xhigh units of bit k, gate TRIMBk
   * - MSH0 to MSH2
     - high bit switches
     - 48/0.15
     - 8
     - across the high units of bit k, gate TRIMk
   * - MI0N to MI2P
     - trim inverters
     - 0.42/0.15 and 0.84/0.15
     - 1
     - TRIMBk, TRIMk
   * - MS1
     - start-up injector
     - 0.42/1
     - 1
     - PBIAS SU VSS
   * - MS2
     - start-up sense
     - 1/0.5
     - 1
     - SU NBIAS VSS
   * - MS3, MS4
     - start-up pull-ups
     - 0.42/20
     - 1
     - VDD to SU in series, gate NCAS
   * - MC1, MC2
     - NCAS source and diode
     - 10/2, 0.42/2.2
     - 1
     - NCAS
   * - MC3, MC4
     - PCAS source and diode
     - 5/1, 0.84/2 (0.42/2 in the runs of this note; see ``doc/fcota.rst``, Compliance)
     - 1
     - PCAS

First sizing
------------

Equation 2.6 with K = 4 gives Rb = 10.00 kohm for a bias gm of 100 uS. One run of the core with that Rb as an
ideal resistor gives 103.02 uS at tt and 25 degC, so Rb is corrected to 10.30 kohm
(``python3 -m empsize.study first-sizing``). The string is built from whole units, seven of 300 ohm and four fixed
segments of 2.12 kohm, which give 10.58 kohm. With the kit's resistors the replica gm at tt, 27 degC and code 7
is 97.4 uS, 3 % above equation 2.6 with that Rb (the deck of ``tests/test_cgmbias.py``, which holds the ratio
between 0.8 and 1.25).

Choice of the core
------------------

The core length sets how gm drifts with a zero-TC Rb, and the trim can only correct a drift of the size that the
two resistor TCs allow. The sweep below has an ideal 10 kohm Rb and the mirror of the design
(``python3 -m empsize.study core-length``, tt, 1.8 V).

==========  =============  =============  ==============  =========
M1 W/L      gm -55 degC    gm 25 degC     gm 125 degC     drift
==========  =============  =============  ==============  =========
5/0.5       101.94 uS      103.78 uS      105.63 uS       +3.56 %
10/1        100.92 uS      103.02 uS      104.85 uS       +3.82 %
20/2        101.78 uS      103.89 uS      104.91 uS       +3.02 %
5/1         96.04 uS       96.61 uS       97.77 uS        +1.78 %
5/2         90.12 uS       89.64 uS       88.73 uS        -1.54 %
==========  =============  =============  ==============  =========

At a constant W/L the drift hardly moves with L, so L was chosen for matching. With a 5/0.5 core, 2 of 30
mismatch samples at tt spread by more than 10 % (worst 10.95 %, ``signoff sim signoff/fcota.toml bias`` on the
extracted layout of that core), because the offset of M1 against M2 adds a temperature-independent part to the
PTAT drop across Rb. The 10/1 core has four times the area and brings the worst sample to 6.66 % in the same
command. The same seed draws other samples whenever the extracted netlist changes: 8.04 % after the cascode
generator changed, and 6.17 % in ``signoff run -j 8 signoff/fcota.toml`` on the layout as committed
(``doc/fcota_results.rst``).

Resistor temperature coefficients
---------------------------------

``python3 -m empsize.study resistor-tc`` (tt, one unit at 10 mV):

======================================  ============  =========  =========  =========  ==========
Resistor                                W x L (um)    -55 degC   25 degC    125 degC   mean TC
======================================  ============  =========  =========  =========  ==========
res_high_po_1p41 (fixed part)           1.41 x 8      2056.9     2118.4     2237.1     +473 ppm/K
res_high_po_5p73 (unit)                 5.73 x 4.015  292.1      299.9      315.0      +424 ppm/K
res_xhigh_po_5p73 (unit)                5.73 x 0.76   297.6      300.2      291.0      -122 ppm/K
======================================  ============  =========  =========  =========  ==========

The body of ``res_xhigh_po`` is an expression resistor in ngspice 45, and ngspice drops the temperature
coefficient of its model card (tc1 = -1.47e-3 - 5e-7 rs, which is -2.47e-3/K at rs = 2000 ohm, and tc2 = 2.7e-6).
In the simulation the unit as a whole moves by -122 ppm/K (table above). Silicon will follow the card, not the
simulation, so the trim range must hold with both. The row ``bias_gm_spread_cardtc`` of ``signoff/fcota.toml``
keeps that case. Its command bench (``python3 -m empsize.trim cardtc --kit sky130A``) trims each corner on the
simulated TCs, replaces every ``res_xhigh_po`` unit of the extracted netlist by a plain resistor with the card's
tc1, tc2 and tnom (25 degC) and the unit's 27 degC value, and runs the bias bench again at the same code. The card
is read from the kit's model file, as the element of the subcircuit whose value depends on a node voltage
(``empsize/resistors.py``). The whole unit gets the body's TC, which overstates the card's drift by about 17 %
(-2470 ppm/K against -2119 ppm/K for the unit with its heads, in the TC table of ``empsize trim`` at tt),
because the heads move by -0.43e-3/K only. ``tests/test_cardtc.py`` checks the restored resistor against a hand
calculation from the card.

The range is placed by ``empsize trim cgmbias --kit sky130A --bits 3``, and the method and its figures are in
``doc/constant_gm_study.rst``. With the simulated TCs the flat-gm optimum lies at a ``res_xhigh_po`` share of 22
to 59 % (ff_rhigh to ss_rlow), and with the card TC at 4.4 to 13.3 %. The committed range of 0 to 19.85 % lies within
one unit of the placement that centres the card optima (0 to 17.75 %). The code chosen in simulation (code 7 at
every corner) meets 10 % with the card TC too, and a trim on silicon finds its optimum inside the range, at codes
2 to 5.

Results
-------

The tables below are written by ``python3 -m empsize.results fcota --parts bias,single`` (the command is in the
first line of ``doc/cgmbias_results.rst``) from signoff's ``spec/values.csv`` of the runs they name, on the design as
committed. CI extracts the cell with wire resistance, and the same run with capacitance only is given beside it.
The spreads are peak to peak over the mid value, from -55 to 125 degC in 5 degC
steps, at the code that the bench chose (code 7 at every corner). The worst of the 30 mismatch samples is given by
the row ``bias_gm_spread_mc`` in ``doc/fcota_results.rst``.

.. include:: cgmbias_results.rst

A draw with another seed is a score, not a gate, and CI keeps its fixed seed. In a first draw with this seed, with
the bench as first written, sample 8 ended without a value: for code 4 and the +1 mV step both temperature sweeps
landed on the unphysical root of the string at -35 degC (RS near -1.0 V, RX near 4.8 V, 531 uA through the replica).
With the nodeset of the cell and the re-solve, every one of the 30 samples gives a value. The table is written by
``python3 -m empsize.results fcota --parts samples`` from the run that its first line names.

.. include:: cgmbias_draw.rst

One seed on one design gives one figure, whatever the start of the bench. ngspice hands out the mismatch draws of
a seed to the instances in deck order, so every bench deck has the cell as its first instance, and the replica of
the bias benches follows it (``tests/test_benches.py`` holds the order of every deck). Before, the replica stood
ahead of the cell in the SKY130 and SG13G2 decks, which gave every device of the cell another draw of the same
seed. That is what moved the figure of the fixed seed between commits, from 6.17 % (sample 14) to 8.30 % (sample 21),
although the cell and its layout had not changed. The start does not move it:

.. list-table:: One sample of the extracted cell run again, default seed, tt
   :header-rows: 1

   * - Sample
     - Deck
     - Start
     - Least spread (%)
   * - 21
     - replica ahead of the cell
     - built nodeset
     - 8.29992
   * - 21
     - replica ahead of the cell
     - NBIAS, PBIAS, NCAS and PCAS alone
     - 8.29992
   * - 21
     - replica after the cell
     - built nodeset
     - 1.52256
   * - 14
     - replica after the cell
     - built nodeset
     - 6.17164
   * - 14
     - replica after the cell
     - NBIAS, PBIAS, NCAS and PCAS alone
     - 6.17167
   * - 14
     - replica after the cell
     - built nodeset, every level times 0.9
     - 6.17163
   * - 14
     - replica after the cell
     - built nodeset, every level times 1.1
     - 6.17123
   * - 14
     - replica after the cell
     - built nodeset, ``reltol=1e-6``
     - 6.17163
   * - 14
     - replica ahead of the cell
     - built nodeset
     - 3.90506

The samples are the run folders of ``signoff sim -j 6 --corner tt signoff/fcota.toml bias`` before and after the
change, with the deck of the folder edited as the row says and run again with ngspice in a copy of the folder; the
spreads come from the post script's own reading of the sweeps. Starts that converge agree within 0.007 % of the
figure, and a tighter tolerance moves it by 0.00002 %, so neither the start nor the resolution of the 1 mV step
moves the figure. The up and down sweeps agree within 0.1 % wherever both are physical, or the post script fails.
With the replica after the cell, the default seed gives 6.17164 % at sample 14 again, the figure of the deck before
the replica moved ahead. With no nodeset at all the run fails (no physical operating point at -50 degC, also when
solved again), and on the schematic the four outputs alone overflow the resistor model in the first Newton steps,
an ngspice error that voids the run. A start either gives the one figure or none. ``tests/test_bias_draw.py`` runs
one sample of the schematic from the built nodeset and from each of its two operating points alone (the spreads
agree within 0.1 %), and the start from the four outputs alone as a listed miss.

A trailing instance still moves the cell a little under one seed. The cell alone and the cell followed by a replica
differ by about 20 uV at NBIAS, against 1.3 mV with the replica ahead, while a plain resistor after the cell moves
nothing (the same test file, ``.op`` at ``reltol=1e-7``). So a device added to a bench after the cell can move a
mismatch figure by a small amount, and one added ahead of it draws a new sample.

Against the thesis equations at one point, the replica gm at tt and 27 degC lies within 25 % of equation 2.6
with the simulated Rb (``tests/test_cgmbias.py``). The closed trim switches add under 1 % of Rb at slow devices,
1.62 V, low resistors and 125 degC, three in series (the same file). Equations 2.6 and 2.11 over temperature are
compared with the core in ``doc/constant_gm_study.rst``.

Mismatch budget
---------------

Issue 19 asks for the worst of the 30 mismatch samples of ``bias_gm_spread_mc`` at 5 % or below, with the corner
rows and the trim range kept. Before resizing we split the spread by device. ``python3 -m empsize.biasbudget --kit
sky130A`` runs the bias bench on the schematic at tt with a source of +1 mV and then -1 mV in series with the gate
of one device at a time. It reads the replica gm of every code at every temperature as the post script does, and
takes the change of the figure that the row judges, the spread at the code that the trim chooses at nominal (code
7). That change per mV, times the VT sigma of the device, is the device's share of the spread's sigma. The VT sigma
is the pair sigma of the Pelgrom table at the device's total W and L over sqrt 2, and the devices of a pair add in
quadrature. SKY130 draws VT alone (fcota: folded-cascode OTA on SKY130, section Offset budget), so no
current-factor term is injected.

The devices are those that the current could depend on:

- M1 and M2 (the core) and M3 and M4 (the mirror), which set the current,
- MC1 to MC4 (the cascode generator), which only load NBIAS and PBIAS and give no change to three digits,
- the replica XR of the bench, which every sample draws as well. It follows M1 whenever the core is scaled,
  because a replica of another size no longer reads the gm of M1. The bench draws it as 10/1, so a resized core
  needs the replica of ``benches/bias.sp`` resized with it.

A spread is peak to peak and the trim takes the least of eight codes, so the row figure folds at zero and is not
Gaussian. The command therefore also draws the linear model (gm of every code and temperature moved by each
device's slope times a Gaussian VT shift, the least spread over the codes) 2000 times in sets of 30 with a fixed
seed. The median of the worst of each set is the expected worst of 30.

As a hand check, an offset dV in the loop of the core adds to the drop across Rb, which moves gm by dV over that
drop in both strong and weak inversion. With RS at 0.042 V at -55 degC and 0.068 V at 125 degC (tt, section Operating
points) the spread moves by 0.91 %/mV. The bench gives 0.66 %/mV for M2, and 0.55 %/mV for M1 once the
0.69 %/mV that M1 hands to the replica through NBIAS is taken off. The body effect of M2, which lifts its VT with
RS, accounts for part of the difference.

.. include:: cgmbias_budget.rst

The second simulation is ``signoff sim -j 2 --samples 30 signoff/fcota.toml bias --corner tt --schematic --out
/tmp/bias-mc`` at the fixed seed, on the schematic because the extracted netlist was not built for this note. It
gives 7.53 % at sample 15 (mean 2.66 %, sigma 1.74 %), against 6.17 % on the extracted cell, because the
same seed draws other samples on another netlist. Before it compares, the command runs the deck of each sample
again with the committed cell and fails unless every figure comes back within 1e-4 of signoff's. The linear model
gives a mean of 2.74 % and a sigma of 1.60 %, so the budget holds the samples to within 10 % in both. The fixed
seed draws a worst above the model's median (7.53 % against 6.56 %), and the target of the model is lowered by the
same ratio, to 4.36 %.

The core pair holds 46 % of the variance, the mirror 40 % and the replica 13 %. Scaling W and L together keeps
W/L, but it does not keep the drift:

- a larger core raises the nominal spread at code 7 (2.09 % at the committed size, 2.56 % at 1.5 times, 2.98 % at
  twice),
- a larger mirror lowers it at 2.5 and 3 times (1.80 % and 1.60 %).

The trim chooses code 7, the end of its range, at every corner, so the nominal spread cannot be trimmed out and adds
to the mismatch part. The least area that meets the model's target is the core at 1.5 times (M1 15/1.5, M2 60/1.5)
with the mirror at 3 times (M3 and M4 60/6, nf = 2), expected at 4.30 %. The 30 samples of the fixed seed run
again with those sizes give 5.77 % at sample 15, so the model's choice misses 5 % at the seed that signoff uses.
Sample 15 falls from 7.53 % by about the core's factor, which puts its draw mostly in the core pair. With the core
at twice the size (M1 20/2, M2 80/2) the same samples give 5.42 % with the mirror at 3 times and 4.96 % with the
mirror at 4 times (80/8), the only size run here that meets 5 %, with no margin.

Each size keeps the corner rows well under their 10 % (4.13 % at most, ff with the core at twice the size), and
the trim still finds a code in its range. With the larger mirror it moves off code 7 at ss and ff_rhigh (codes 4 to
6), so the optimum there comes inside the range. The least VDS - VDSAT of M1 to M4 stays near 300 mV at the
headroom points of ``python3 -m empsize.study headroom`` (ss_rlow_lv at 125 degC, ff_rhigh and ss at -55 degC), far
above the 50 mV of the margin check.

Not checked for the larger sizes:

- the extracted cell, its layout area and the card TC row ``bias_gm_spread_cardtc``,
- the start-up bench, where the mirror at 3 or 4 times has 9 or 16 times the gate capacitance on PBIAS,
- the OTA benches that the cell feeds,
- the Pelgrom coefficients beyond L = 2 um, since the table holds L = 0.5, 1 and 2 um and the mirror at 6 and 8 um
  takes the row of 2 um,
- the slopes at the new sizes, because the model keeps those of the committed cell.

Crossings
---------

Beyond the corners, the bias and startup benches ran once outside CI at the three combinations of devices,
passives and supply that no corner holds (slow devices with high passives at 1.98 V, fast devices with low
passives at 1.62 V, fast devices with high passives at 1.98 V), on the cell extracted with wire resistance. Every
row holds there, so none was added as a corner.

.. include:: cgmbias_crossings.rst

Operating points
----------------

Output levels of the schematic at code 7, one operating point each (``python3 -m empsize.study bias-points``,
outside CI). RS is the top of Rb. IDD is the whole cell. Voltages are in volts.

.. list-table::
   :header-rows: 1

   * - corner
     - T (C)
     - VDD
     - RS
     - NBIAS
     - PBIAS
     - NCAS
     - PCAS
     - NCAS - NBIAS
     - PBIAS - PCAS
     - IDD (uA)
   * - tt
     - -55
     - 1.80
     - 0.042
     - 0.659
     - 0.562
     - 0.876
     - 0.359
     - +0.217
     - +0.203
     - 11.78
   * - tt
     - 27
     - 1.80
     - 0.053
     - 0.615
     - 0.671
     - 0.902
     - 0.338
     - +0.287
     - +0.333
     - 14.64
   * - tt
     - 125
     - 1.80
     - 0.068
     - 0.572
     - 0.800
     - 0.951
     - 0.304
     - +0.379
     - +0.495
     - 18.33
   * - ss
     - -55
     - 1.62
     - 0.040
     - 0.668
     - 0.380
     - 0.891
     - 0.201
     - +0.223
     - +0.179
     - 9.89
   * - ss
     - 27
     - 1.62
     - 0.051
     - 0.623
     - 0.491
     - 0.920
     - 0.172
     - +0.297
     - +0.319
     - 12.41
   * - ss
     - 125
     - 1.62
     - 0.066
     - 0.579
     - 0.622
     - 0.970
     - 0.136
     - +0.391
     - +0.486
     - 15.57
   * - ff
     - -55
     - 1.98
     - 0.043
     - 0.651
     - 0.742
     - 0.864
     - 0.512
     - +0.213
     - +0.230
     - 14.41
   * - ff
     - 27
     - 1.98
     - 0.054
     - 0.609
     - 0.848
     - 0.892
     - 0.493
     - +0.284
     - +0.355
     - 17.73
   * - ff
     - 125
     - 1.98
     - 0.070
     - 0.568
     - 0.974
     - 0.944
     - 0.462
     - +0.376
     - +0.511
     - 22.39
   * - ss_rlow
     - -55
     - 1.98
     - 0.044
     - 0.684
     - 0.718
     - 0.946
     - 0.466
     - +0.262
     - +0.253
     - 14.56
   * - ss_rlow
     - 27
     - 1.98
     - 0.055
     - 0.641
     - 0.823
     - 0.994
     - 0.410
     - +0.353
     - +0.414
     - 17.93
   * - ss_rlow
     - 125
     - 1.98
     - 0.070
     - 0.601
     - 0.948
     - 1.072
     - 0.331
     - +0.470
     - +0.617
     - 22.23
   * - ff_rhigh
     - -55
     - 1.62
     - 0.040
     - 0.636
     - 0.403
     - 0.816
     - 0.239
     - +0.180
     - +0.164
     - 9.78
   * - ff_rhigh
     - 27
     - 1.62
     - 0.051
     - 0.590
     - 0.515
     - 0.829
     - 0.242
     - +0.239
     - +0.273
     - 12.29
   * - ff_rhigh
     - 125
     - 1.62
     - 0.066
     - 0.546
     - 0.647
     - 0.860
     - 0.241
     - +0.314
     - +0.406
     - 15.68
   * - ss_rlow_lv
     - -55
     - 1.62
     - 0.041
     - 0.681
     - 0.362
     - 0.936
     - 0.139
     - +0.255
     - +0.223
     - 13.53
   * - ss_rlow_lv
     - 27
     - 1.62
     - 0.053
     - 0.639
     - 0.467
     - 0.983
     - 0.098
     - +0.344
     - +0.369
     - 16.85
   * - ss_rlow_lv
     - 125
     - 1.62
     - 0.068
     - 0.599
     - 0.592
     - 1.059
     - 0.079
     - +0.460
     - +0.513
     - 20.76

Benches
-------

``benches/bias.sp`` holds one replica of M1, placed after the cell, with its drain on NBIAS and its gate 1 mV above
and then below it, and sweeps temperature for every code. Two replicas would add their own mismatch to the step, which in the
Monte Carlo runs swamped the 2 mV difference. The post script ``python3 -m empsize.trim pick`` computes gm from
the two sweeps, writes the eight spreads to ``spreads.txt`` in the run folder, and prints ``gm_spread_pct`` and
``trim_code`` for the code with the least spread, as a production trim would.

``benches/startup.sp`` compares the replica current with an operating point held at the design point by
``.nodeset`` in three ways: a release at steady supply after the core was held at zero current for 1 us, a 5 us
ramp and a 10 ms ramp from every node at 0 V. Each current is taken as the smaller of its ratio to the reference
and the inverse, so a current far above the operating point fails too. A reference under half the design current
(5.5 uA) prints 0.

Simulation hazards
------------------

The expression body of ``res_xhigh_po`` turns to a negative resistance past about 7 V across a unit. A unit
shorted by its switch then has unphysical DC solutions with about 10 V across its body, a current far above the design current
through the switch, and the string nodes far outside the supply. A ``.dc temp`` sweep steps onto
them at single temperatures, and so does an operating point that starts from scratch. The bias bench therefore
sweeps every code up and down in temperature and writes RS, RX, NBIAS and PBIAS beside the current. The post script
takes at each temperature a sweep whose nodes stay within the supply, and fails the run where the two physical
sweeps disagree by more than 0.1 %. A temperature that neither sweep holds is solved again from its nearest
physical neighbour: the post script runs the run's own deck once more for that code and step, as a DC sweep of
temperature from the neighbour to the lost point in 0.5 degC steps, so that each Newton solve starts next to the
physical branch. The neighbour's current must come back within 0.1 %, and the run fails where the lost point
stays unphysical or no temperature of either sweep is physical.

Every node of the cell that a device sets starts from the design's own operating point
(``build/cgmbias/cgmbias_nodeset.spice``, written by ``empsize emit cgmbias`` midway between its ``.op`` at tt
and 27 degC and at ss and -55 degC, each at 1.62 and 1.98 V, as a line in VDD). With the four outputs alone, as first written, the first ``.op`` of every
sweep went through gmin stepping, and on the schematic it overflowed the resistor model at tt, so only the
extracted runs gave figures. With the whole nodeset the schematic runs at every corner and the ``.op`` converges
directly. The bench also sets ``nodedamping``, which limits each Newton step to 10 V.

Two ngspice settings are part of the benches. The bias bench sets ``reltol=1e-5`` as a margin for the 1 mV step;
at tt the eight spreads agree to six digits with and without it (``signoff sim signoff/fcota.toml bias --corner tt
--samples 0``, run both ways). The start-up bench integrates with gear, because with the trapezoidal rule the
release at steady supply read 4.08 uA against 4.65 uA at tt and -55 degC, 12 % low (``signoff sim
signoff/fcota.toml startup``, before the change).

Layout
------

The cell is built by ``python3 -m empsize emit cgmbias --kit sky130A --out build/cgmbias`` from the design point.
The resistor units sit in the bottom row, the NMOS devices in the row above it with M1 and M2 as
``DBBD|DAD|DBBD`` (M2 split around M1, a dummy at each end), and the PMOS devices on top with M3 and M4
interdigitated as ``DABBAD``. Every dummy has its gate on its own diffusion, so LVS drops it as shorted. A closed
p+ tap ring tied to VSS encloses the whole cell, an n+ ring in the well encloses the PMOS rows, and each row of
transistors has a tap strip below it. Every port is a labelled met3 trunk right of the ring. The guard ring is
checked by ``python3 -m empsize.layout.check guard`` in the tests and by the fault ``missing_guard_ring``.

Two units in series that abut are joined by a met1 bar from the strap of one head to the strap of the next, and a
node of the string with no switch on it needs no other wire. The nodes that reach a switch (RS, RXB1, RXB2, RX,
RHB1 to RHB3) and every other net that spans rows climb from the channel above the resistors to the channel above the
NMOS row on a met3 riser placed between their straps. Only the ports run to the trunks.

Wiring of Rb
~~~~~~~~~~~~

Every ohm of wire in the current path of Rb adds to the string, and its metal brings its own temperature
coefficient, which the extracted netlist does not carry. As first drawn, every node of the string reached the
switches through a 0.26 um met2 track out to a trunk right of the ring and back, and every unit joined the next one
through a strap, a via and a track in the channel. With wire resistance the bias current fell by about 4 % at tt
and 27 degC. ``python3 -m empsize.wires`` finds where: it shorts the wire pieces of one net at a time in the
rc-extracted cell and reruns the operating point. The table below is from the cell as committed. On the cell as first drawn the
same shorting, run by the script that became this command, gave +4.9 % for all wires together and +1.26 % for RS
alone, whose wire network put about 127 ohm between the sources of M2 and the head of the first unit.

.. include:: cgmbias_wires.rst

The wires of the string now stand for about 1.4 % of the current. What is left sits in the nodes that the closed
switches carry (RS, RX and RHB1 to RHB3 at code 7, one via and a short track on either side of a switch) and in
the heads of the narrow fixed units. Shorting the VSS wiring moves the current the other way, as it would if the drops
across it lifted the source of M1 more than the foot of Rb; that was not traced further.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted
     - Caught by
   * - startup_disabled
     - the injector MS1 left out
     - spec:startup
   * - trim_takes_maximum
     - ``choose_code`` takes the largest spread
     - ``python3 -m empsize.trim audit`` on recorded bias runs
   * - missing_guard_ring
     - the assembler leaves out the p+ tap ring
     - ``python3 -m empsize.layout.check guard``

What each printed in the sign-off run is the last table of ``doc/fcota_results.rst``. The trim fault cannot fail
``bias_gm_spread`` itself: the whole trim range moves the simulated spread by less than 2 %, so the worst code stays
under the limit (5.16 % at ff, code 0, in the spread file of the bias run at ff of ``signoff run -j 8
signoff/fcota.toml``). The audit reruns the post script on three recorded spread files in ``tests/cases/trim`` and
fails unless the printed code has the least spread.

Open points
-----------

- The trim always chooses code 7 in simulation, the end of its range, because the simulated TC of
  ``res_xhigh_po`` is close to zero. The range is set for the card's TC, where the optimum lies mid-range
  (``doc/constant_gm_study.rst``).
- The cascode gates follow the constant-gm current, so their distance from NBIAS and PBIAS grows with
  temperature (table above). PBIAS - PCAS runs from 0.16 V (ff_rhigh, -55 degC) to 0.62 V (ss_rlow, 125 degC),
  and PCAS falls to 0.08 V at ss_rlow_lv and 125 degC. The OTA sizing must check its cascodes against these
  levels, and may ask for another PCAS generator.
