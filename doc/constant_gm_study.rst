Constant-gm study: cgmbias on SKY130 and SG13G2
===============================================

Design
------

The bias cell is the beta-multiplier of Wide-Temperature Range CMOS Interface Circuits for Capacitive MEMS Sensors
(Section 2.2), drawn as described in ``doc/cgmbias.rst``. M2 is K = 4 copies of M1, and Rb is a string of two
resistor materials whose share the 3-bit trim moves:

- on SKY130, M1 is 10/1 um and Rb is made of ``res_high_po`` and ``res_xhigh_po``,
- on SG13G2, M1 is 4/1 um and Rb is made of ``rppd`` and ``rhigh``, with four ``rhigh`` units outside the trim
  (cgmbias on SG13G2: first design point).

The thesis gives the gm of a copy of M1 in two forms:

- equation 2.6, without body effect: gm = (2 / Rb) sqrt(W/L) (sqrt(L1/W1) - sqrt(L2/W2)), which is 1/Rb for K = 4,
- equation 2.11, with the body effect of M2: gm of equation 2.6 divided by 1 + B.

The thesis prints B as gamma / (2 sqrt(2) phiF). Its own linearised equation 2.9 gives B = gamma / (2 sqrt(2 phiF)),
the slope dVT/dVSB at VSB = 0, and that is the form we evaluate, because the printed one is not dimensionless. The
equations for Ib (2.5 and 2.10) also need muCox.

The study asks two questions. First, how well do the two equations predict the gm of the core over temperature.
Second, how large is the drift that the resistor must cancel, and where must the trim range lie to cancel it with
the TCs that ngspice simulates and with the TCs of the model card.

Method
------

We take every parameter from ngspice at the temperature in question, and none from a constant
(``empsize/constgm.py``, one ngspice process per corner). M1 is biased as set in the ``[constgm]`` section of each
kit file. The extraction refuses a bias that puts two terminals further apart than the highest corner supply of the
kit, so the SKY130 sweeps cannot run on SG13G2.

==================================  ======================  ======================
Bias of M1 (V)                      SKY130 (BSIM4)          SG13G2 (PSP 103, OSDI)
==================================  ======================  ======================
VDS of the body sweep               0.6                     0.6
VGS of the body sweep               0.9                     0.6
VSB of the body sweep               0 to 1.0 in 0.1 steps   0 to 0.6 in 0.05 steps
VDS of the square-law sweep         1.2                     1.2
VGS of the square-law sweep         0 to 1.8 in 0.01 steps  0 to 1.2 in 0.01 steps
==================================  ======================  ======================

- VT0 is the model's ``vth`` of M1 at VSB = 0, read in the body sweep.
- gamma and 2phiF are fitted to ``vth`` over the body sweep. On SKY130 the rms residual is 0.10 to 0.14 mV over a
  shift of about 190 mV, so BSIM4 follows the form of equation 2.7 closely. Both fitted values rise with
  temperature, while the physical 2phiF falls, so they are a fitted pair and not the physical constants. The
  residual is the column "fit rms" of the tables.
- muCox is fitted to sqrt(ID) against VGS in the square-law sweep over VGS - VT0 = 0.2 to 0.5 V, with the line held
  through VT0, so muCox and VT0 together reproduce ID in the square law. It includes mobility degradation.

The simulated gm is that of a replica of M1 whose drain follows NBIAS and whose gate sits 1 mV above and below it,
in a core of M1 to M4 with the kit's resistors at each code (the units shorted by a code, and the switches, are left
out). Rb is read in the same run as V(RS) / I(Rb), so the equations see the string's own TC.

The trim itself is placed by ``empsize trim cgmbias --kit sky130A --bits 3``:

- Each resistor unit, as drawn, is swept from -55 to 125 degC at 10 mV at each corner, and tc1 and tc2 are fitted
  about 27 degC.
- The body of ``res_xhigh_po`` is an expression resistor, and ngspice drops the TC of its model card. The command
  finds that element in the kit's model file (a resistor whose value depends on a node voltage), reads its card,
  and evaluates tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 (tnom 25 degC) at each corner in ngspice. The heads of the
  unit keep their own card TC in ngspice, so the card curve of a unit is the simulated curve with the body (the unit
  less the linear resistors that ngspice lists inside it) moved by its card.
- The core is swept with an ideal zero-TC Rb, the string's 27 degC value at that corner, and again with Rb 2 %
  higher for the sensitivity d ln gm / d ln Rb (-0.92 to -0.94).
- The gm of a code is then predicted as the ideal-core gm times the string's R(T)/R(27 degC) to the power of that
  sensitivity.

The range is placed by these rules:

- Code 0 is all ``res_high_po``, and code k moves k units to ``res_xhigh_po``.
- The card optimum of every corner must lie between codes 1 and 6, a code to spare at each end.
- The code chosen on the simulated TCs must meet 10 % with both TC sets.
- Rb at 27 degC may move by at most 1 % over the codes.

Among the unit sizes that keep these rules, the command takes the one that centres the card optima in the range
(``empsize/placement.py``). An optimum at 0 or 100 % of Rb fails with the rule named, and so does a set of corners
that no unit size can hold with a code to spare.

Results on SKY130
-----------------

Trim placement
~~~~~~~~~~~~~~

From ``empsize trim cgmbias --kit sky130A --bits 3`` (schematic units, ngspice 45, all six corners). The spreads are
predicted, peak to peak over the mid value, from -55 to 125 degC.

==========  ==========================  =====================  ===========  ======================================
Corner      Optimum share, simulated    Optimum share, card    Chosen code  Spread at code 7, simulated and card
==========  ==========================  =====================  ===========  ======================================
tt          41.35 %                     8.78 %                 7            1.93 %, 4.70 %
ss          26.84 %                     5.35 %                 7            1.27 %, 6.51 %
ff          54.82 %                     12.26 %                7            3.09 %, 3.04 %
ss_rlow     59.26 %                     13.26 %                7            3.48 %, 2.67 %
ff_rhigh    22.00 %                     4.38 %                 7            1.05 %, 6.96 %
ss_rlow_lv  34.39 %                     7.64 %                 7            1.46 %, 4.88 %
==========  ==========================  =====================  ===========  ======================================

The last column is for the committed string. The card optima run from 4.38 % (ff_rhigh) to 13.26 % (ss_rlow), so
the centred range ends at 17.75 % of Rb, a unit of 268 ohm. The committed string
(``designs/sky130A/cgmbias.toml``) has a unit of 300 ohm and ends at 19.85 %, 0.74 units above the placement, so it
is reproduced within one unit and was not regenerated. It keeps every rule: the card optima lie between codes 1
and 6 (2.84 to 17.02 %), and Rb at 27 degC moves by at most 0.20 % over the codes (ss). The simulated optimum lies
far past the range at every corner, so the simulated choice is code 7, the end of the range, as the command prints.
With the card TC the best codes are 2 to 5, so a trim on silicon lands inside the range.

Prediction against simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ``python3 -m empsize.study constant-gm --kit sky130A`` the predicted spread of every code agrees with the core
simulated with the kit's resistors to within 0.01 percentage points, and both choose code 7 at every corner. The
extracted bias bench of ``signoff run signoff/fcota.toml``, which includes the switches and the wiring, gives
1.97 % at tt against 1.93 % predicted by ``empsize trim`` (``doc/cgmbias.rst``, Results).

.. include:: constant_gm_tables.rst
   :start-after: .. table of codes

gm against temperature
~~~~~~~~~~~~~~~~~~~~~~

.. figure:: constant_gm_study.png

   gm of the replica at tt for every code. Left: the core with the kit's resistors (solid) and the trim's
   prediction (dotted). Right: the prediction with the card TC of ``res_xhigh_po``. Made by
   ``python3 -m empsize.study constant-gm --kit sky130A --plot doc/constant_gm_study.png --rst doc/constant_gm_tables.rst``.

With the simulated TCs every code falls by 1.7 to 3 % from 27 to 125 degC, and the codes only tilt the curve a
little. With
the card TC the codes fan out from a common point at 27 degC, and codes 3 and 4 are nearly flat.

Equations against simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the chosen code, every 20 degC and each corner (same command). A gap is (equation - simulation) / simulation.

.. include:: constant_gm_tables.rst
   :end-before: .. table of currents

The bias currents at tt against equations 2.5 and 2.10, with the same parameters:

.. include:: constant_gm_tables.rst
   :start-after: .. table of currents
   :end-before: .. table of codes

What the gap means on SKY130
----------------------------

- Equation 2.6 holds to within -5.6 to +2.5 % at every corner and temperature. Its gap is the drift of the core
  itself: gm sits a little above 1/Rb when cold and falls below it when hot. That drift (2.3 to 5.8 % peak to peak
  with an ideal Rb, in the table of ideal-Rb cores that ``empsize trim`` prints) is what the resistor TC must
  cancel, and it is why the optimum Rb TC is positive. At tt the card optimum (8.78 %) lies between codes 3 and 4
  of the placed range, whose Rb TCs with the card are +270 and +205 ppm/K in the code table of the same command.
- Equation 2.11 is 18 to 26 % low everywhere, although its body term is right. B, computed from gamma and 2phiF
  of the table, is 0.26 to 0.27. ``python3 -m empsize.study gm-gap --kit sky130A --jobs 3`` runs the core at the
  chosen code again with the bulk of M2 on its source, and gm Rb then rises by 21 to 23 %, close to 1 + B. Without
  the body effect the core gives gm Rb = 1.20 to 1.28 instead of the 1 of the square law, because M1 runs near
  moderate inversion (next point). The two factors nearly cancel on SKY130, which is why equation 2.6 holds, while
  equation 2.11 takes out the body effect and keeps the square law. The mirror of the core is exact to 0.5 % in
  the same runs (I(M1) / I(M2) = 0.996 to 1.005).
- At tt, equation 2.5 gives 28 to 41 % of the simulated Ib and equation 2.10 18 to 25 %. M1 runs at 4 to 6 uA in
  10/1 um. With n = 1 + B = 1.27 and muCox = 263 uA/V2 at 25 degC (the table at tt), 2 n muCox UT^2 W/L is about
  4.4 uA, so M1 runs at an inversion coefficient near 1, where the square law with a strong-inversion muCox
  underestimates the current. Equation 2.6 does not depend on muCox, which is why it still holds. In weak inversion
  the same core gives gm = ln(K) / (n Rb), about 1.09/Rb for n = 1.27, which matches the sign of the cold gap.
- For the design this means that Rb is sized from equation 2.6 and corrected by one simulation (``doc/cgmbias.rst``,
  First sizing), and that the trim range is placed from simulation and the card, not from equation 2.11.

Results on SG13G2
-----------------

We ran the same study on the SG13G2 design point at all six corners of the kit and every 20 degC from -55 to
125 degC. Unless another command is named, every figure in this section comes from

::

   python3 -m empsize.study constant-gm --kit ihp-sg13g2 --jobs 3 --plot doc/constant_gm_study_sg13g2.png --rst doc/constant_gm_tables_sg13g2.rst

with ngspice 45, the models of the kit's ``mos_<corner>``, ``res_<corner>`` and ``cap_<corner>`` sections, and PSP
103 and ``r3_cmc`` loaded through OSDI by the kit's ``.spiceinit``.

Resistor TCs
~~~~~~~~~~~~

``rppd`` and ``rhigh`` are ``r3_cmc`` devices loaded through OSDI. Their TCs are parameters of the compact model
(tc1 = -2300 ppm/K for ``rhigh``), so ngspice keeps them, and no card TC is dropped on SG13G2.
``python3 -m empsize trim cgmbias --kit ihp-sg13g2 --bits 3 --jobs 3`` lists no card under "Model cards whose TC
ngspice drops", its simulated and card TCs are the same at every corner, and both panels of the figure below are
identical.

Prediction against simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: constant_gm_tables_sg13g2.rst
   :start-after: .. table of codes

The trim places the string with the units of tt and takes each part of it at its own value at the corner. The
resistor corners move a ``rhigh`` unit by about +24 and -24 % (ss and ff) and an ``rppd`` unit by about +10 and
-10 %, so the shares of the two materials move with the corner. With that, the prediction meets the core with the
kit's resistors within 0.08 points at every corner, and both choose the same code. Before, both materials kept
their typical shares at every corner, and the prediction missed the core by up to 0.93 points and the best code by
one at ff, ss_rlow and ss_rlow_lv (design review H2).

gm against temperature
~~~~~~~~~~~~~~~~~~~~~~

.. figure:: constant_gm_study_sg13g2.png

   gm of the replica at tt for every code on SG13G2. Left: the core with the kit's resistors (solid) and the trim's
   prediction (dotted). Right: the prediction with the card TCs, the same as the simulated ones here.

Unlike SKY130, the codes fan out from a common point at 27 degC with the simulated TCs. Code 3, the choice at tt,
spreads by 1.36 % from -55 to 125 degC, and codes 0 and 7 fall and rise by about 5.5 %.

Equations against simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the chosen code, every 20 degC and each corner. A gap is (equation - simulation) / simulation.

.. include:: constant_gm_tables_sg13g2.rst
   :end-before: .. table of currents

The bias currents at tt:

.. include:: constant_gm_tables_sg13g2.rst
   :start-after: .. table of currents
   :end-before: .. table of codes

What the gap means on SG13G2
----------------------------

Equation 2.6 is 3.0 to 24.8 % low and equation 2.11 13.9 to 32.4 % low. Both gaps shrink with temperature at every
corner, because the trimmed gm is nearly flat while Rb falls (12.32 to 11.19 kohm at tt). That fall is the negative
Rb TC that cancels the core's own drift, and gm of the core with an ideal Rb falls with temperature on SG13G2
(8.5 % peak to peak at tt in the ideal-Rb table of ``empsize trim``), the opposite of SKY130.

To separate the causes, ``python3 -m empsize.study gm-gap --kit ihp-sg13g2 --jobs 3`` runs the core at the code of
least spread again with the bulk of M2 on its source, with M4 replaced by an ideal copy of the current of M3, and
with both. At 25 degC, gm Rb is:

==========  ====  ========  =================  ============  =====  ===============
Corner      Code  As drawn  M2 bulk on source  Ideal mirror  Both   I(M1) / I(M2)
==========  ====  ========  =================  ============  =====  ===============
tt          3     1.208     1.326              1.164         1.280  1.0296
ss          1     1.131     1.243              1.105         1.217  1.0180
ff          6     1.255     1.374              1.197         1.314  1.0391
ss_rlow     4     1.174     1.288              1.136         1.249  1.0262
ff_rhigh    3     1.237     1.358              1.187         1.306  1.0329
ss_rlow_lv  3     1.080     1.187              1.060         1.167  1.0145
==========  ====  ========  =================  ============  =====  ===============

Equation 2.6 gives 1 for K = 4. We read the gap as three terms:

- Tying the bulk of M2 to its source raises gm by 9.2 to 10.6 % at every corner and temperature of the command,
  a little less than 1 + B = 1.11 to 1.13 from the extracted gamma and 2phiF, because B is taken at VSB = 0 and M2
  sits at 47 to 124 mV. The body term of equation 2.11 is therefore close. It is half that of SKY130 because
  gamma is 0.23 instead of 0.39 to 0.44.
- The PMOS mirror is not exact. M4's drain sits at NBIAS, well below M3's drain at PBIAS, so M1 carries 1.3 to 5.1 %
  more current than M2 from -55 to 125 degC, which raises gm by 1.6 to 6.3 %. The error grows with VDD (ss_rlow
  at 1.32 V against ss_rlow_lv at 1.08 V, with the same models). Neither equation has a term for it.
- With both removed, gm Rb is still 1.12 to 1.37. This is the square law itself. At tt and 25 degC,
  2 n muCox UT^2 W/L is about 2.2 uA with n = 1.12 and muCox = 370 uA/V2, and M1 carries 6.7 uA, so M1 runs at an
  inversion coefficient near 3 (2.5 at -55 degC, 4.4 at 125 degC). PSP is continuous from weak to strong
  inversion and puts gm Rb between the 2 (1 - 1/sqrt(K)) = 1 of the square law and the ln K = 1.39 of weak
  inversion. This term also moves with VDD (1.249 at ss_rlow against 1.168 at ss_rlow_lv), because M2's drain
  follows PBIAS while M1's stays at NBIAS, and the DIBL of M2 lowers its threshold against M1's. We did not
  separate the two.

On SKY130 the body effect (a factor of 1.22) cancels most of the moderate-inversion rise and the mirror is exact.
On SG13G2 the body effect is a factor of 1.10 and the mirror adds 2 to 6 %, so equation 2.6 is up to 25 % low. The
first sizing on SG13G2 shows the same: Rb from equation 2.6 for 100 uS gives 117 uS in the core and had to be
raised by 17 % (``doc/cgmbias_sg13g2.rst``, Core).

The extraction on PSP differs from BSIM4 in the following ways:

- PSP's ``vth`` follows the body-effect form of equation 2.7 to within 0.01 mV, so the column "fit rms" reads 0.00.
  gamma is 0.225 to 0.239 and flat with temperature, and 2phiF falls from 1.02 to 1.09 V at -55 degC to 0.80 to
  0.87 V at 125 degC, as the physical 2phiF does.
- muCox falls from 547 to 596 uA/V2 at -55 degC to 211 to 225 uA/V2 at 125 degC. At tt, equation 2.5 gives 32 to
  46 % of the simulated Ib and equation 2.10 26 to 37 %, for the same reason as on SKY130.

For the design this means that Rb on SG13G2 must be corrected by simulation after equation 2.6, and that neither
equation predicts the drift that the trim cancels.

Open points
-----------

- The card curve of ``res_xhigh_po`` keeps the heads at their simulated TC and moves only the body. The sign-off
  row ``bias_gm_spread_cardtc`` gives the whole unit the body's card TC, -2470 ppm/K at tt, against a card tc1 of
  -2119 ppm/K for the unit with its heads in the TC table of ``empsize trim`` (17 % more drift), so the row is the
  stricter of the two.
- The placement uses the schematic units at 10 mV. The switches and the extracted wiring are left out of it. The
  extracted bias bench is the check that covers them.
- The PMOS mirror error and the DIBL of M2 on SG13G2 are part of the drift that the trim cancels, and both move
  with VDD, so the best code does too (5 at ss_rlow and 3 at ss_rlow_lv, with the same models). Mismatch of the
  core has not been simulated on SG13G2.
