Constant-gm study: cgmbias on SKY130
====================================

Design
------

The bias cell is the beta-multiplier of Wide-Temperature Range CMOS Interface Circuits for Capacitive MEMS Sensors
(Section 2.2), drawn as described in ``doc/cgmbias.rst``. M1 is 10/1 um, M2 is K = 4 copies of M1, and Rb is a
string of ``res_high_po`` and ``res_xhigh_po`` whose share the 3-bit trim moves. The thesis gives the gm of a copy of
M1 in two forms:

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
(``empsize/constgm.py``, one ngspice process per corner):

- VT0 is BSIM4's ``vth`` of M1 (10/1 um) at VSB = 0 and VDS = 0.6 V.
- gamma and 2phiF are fitted to ``vth`` with VSB swept from 0 to 1.0 V at VGS = 0.9 V. The rms residual is 0.10 to
  0.14 mV over a shift of about 190 mV, so BSIM4 follows the form of equation 2.7 closely. Both fitted values rise
  with temperature, while the physical 2phiF falls, so they are a fitted pair and not the physical constants. The
  residual is the column "fit rms" of the table below.
- muCox is fitted to sqrt(ID) against VGS at VDS = 1.2 V over VGS - VT0 = 0.2 to 0.5 V, with the line held through
  VT0, so muCox and VT0 together reproduce ID in the square law. It includes mobility degradation.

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

Results
-------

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

What the gap means
------------------

- Equation 2.6 holds to within -5.6 to +2.5 % at every corner and temperature. Its gap is the drift of the core
  itself: gm sits a little above 1/Rb when cold and falls below it when hot. That drift (2.3 to 5.8 % peak to peak
  with an ideal Rb, in the table of ideal-Rb cores that ``empsize trim`` prints) is what the resistor TC must
  cancel, and it is why the optimum Rb TC is positive. At tt the card optimum (8.78 %) lies between codes 3 and 4
  of the placed range, whose Rb TCs with the card are +270 and +205 ppm/K in the code table of the same command.
- Equation 2.11 is 18 to 26 % low everywhere. B, computed from gamma and 2phiF of the table, is 0.26 to 0.27, and
  nothing of that factor appears in the
  simulated gm. In a model whose drain current carries the slope factor n (BSIM4, or the EKV form), the body effect
  of M2 raises the current that the gate voltage difference gives by n, and the gm of the replica falls by the
  same n, so the two cancel and gm stays 2 (1 - 1/sqrt(K)) / Rb. The thesis's square law has no n, so it keeps only
  the threshold shift of M2. The body effect therefore does not lower gm here, and its temperature dependence
  (through 2phiF) is not a term the trim must cancel.
- At tt, equation 2.5 gives 28 to 41 % of the simulated Ib and equation 2.10 18 to 25 %. M1 runs at 4 to 6 uA in
  10/1 um. With n = 1 + B = 1.27 and muCox = 263 uA/V2 at 25 degC (the table at tt), 2 n muCox UT^2 W/L is about
  4.4 uA, so M1 runs at an inversion coefficient near 1, where the square law with a strong-inversion muCox
  underestimates the current. Equation 2.6 does not depend on muCox, which is why it still holds. In weak inversion
  the same core gives gm = ln(K) / (n Rb), about 1.09/Rb for n = 1.27, which matches the sign of the cold gap.
- For the design this means that Rb is sized from equation 2.6 and corrected by one simulation (``doc/cgmbias.rst``,
  First sizing), and that the trim range is placed from simulation and the card, not from equation 2.11.

Open points
-----------

- The card curve of ``res_xhigh_po`` keeps the heads at their simulated TC and moves only the body. The sign-off
  row ``bias_gm_spread_cardtc`` gives the whole unit the body's card TC, -2470 ppm/K at tt, against a card tc1 of
  -2119 ppm/K for the unit with its heads in the TC table of ``empsize trim`` (17 % more drift), so the row is the
  stricter of the two.
- The placement uses the schematic units at 10 mV. The switches and the extracted wiring are left out of it. The
  extracted bias bench is the check that covers them.
- SG13G2 (``rppd`` with ``rhigh``) is not placed yet, because its cgmbias is not sized. Its resistors are compact
  models that apply their own TC, so the command would find no dropped card there.
