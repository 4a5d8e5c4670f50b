Transistor tables
=================

The sizer reads the devices from gm/ID tables that empsize builds itself from ngspice sweeps. One table holds
one device of one kit at one process corner, swept over temperature, channel length L, source-bulk voltage VSB,
drain-source voltage VDS and gate-source voltage VGS. The device is a single finger 5 um wide.

.. code-block:: none

   python3 -m empsize lut --kit sky130A --dev nfet_01v8 --jobs 3
   python3 -m empsize lut --kit ihp-sg13g2 --dev sg13_lv_pmos --jobs 3

Each command writes ``build/lut/<kit>/<device>/<corner>.npz`` for the corners tt, ss, ff, sf and fs, which both
kits have. Tables are built outside CI and never committed, except the small ones under ``tests/cases/lut/``
that the sizer's tests read.

How a table is built
--------------------

For each corner one ngspice process loads the models once (one ``.lib`` line) and then loops in its control
section over L (``alterparam`` and ``reset``), temperature (``option temp``), VSB and VDS (``alter``), with a
DC sweep of VGS in each step. The corners run as parallel processes, each in its own folder under
``build/lut/<kit>/<device>/run/`` and with one thread. On SG13G2 the kit's ``.spiceinit`` is copied beside the
deck and ``PDK`` is set, so that the PSP and resistor OSDI models load. The sweeps are written to one binary
raw file, which is read with spicelib. The reader checks the count of sweeps and that the recorded gate, drain
and bulk voltages follow the grid, so a sweep out of order fails the build. No table is written until every
corner has finished, and a failed corner leaves none behind.

The command prints its progress on standard error, one line per length and corner. ``make lut`` builds the four
devices with three ngspice processes at a time (``LUT_JOBS=3``). On this machine, with other jobs on most of its
cores, the five corners of one SKY130 device (7020 sweeps each) took 110.5 s (nfet_01v8) and 106.9 s
(pfet_01v8), and those of one SG13G2 device (4180 sweeps each) 41.9 s (sg13_lv_nmos) and 46.8 s (sg13_lv_pmos).

Contents
--------

Every quantity is stored as a magnitude, so PMOS tables read like NMOS ones.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit
     - SKY130 (BSIM4)
     - SG13G2 (PSP)
   * - id
     - A
     - ``id``
     - ``ids``
   * - gm, gds, gmbs
     - S
     - ``gm``, ``gds``, ``gmbs``
     - ``gm``, ``gds``, ``gmb``
   * - cgg
     - F
     - ``cgg + cgso + cgdo``
     - ``cgg + cgsol + cgdol``
   * - cgs
     - F
     - ``-cgs + cgso``
     - ``cgs + cgsol``
   * - cgd
     - F
     - ``-cgd + cgdo``
     - ``cgd + cgdol``
   * - css, cdd
     - F
     - ``css + cgso``, ``cdd + cgdo``
     - ``css + cgsol``, ``cdd + cgdol``
   * - vth, vdsat
     - V
     - ``vth``, ``vdsat``
     - ``vth``, ``vdss``

BSIM4 in ngspice reports cgs and cgd as terms of the Maxwell capacitance matrix, which are negative, and leaves
the overlap capacitances out of cgg. PSP reports its intrinsic capacitances as positive values. The mapping
lives in the kit files under ``[lut.vectors]``. Note that a short SKY130 device in saturation has a negative
intrinsic cgd at some biases, so cgd (and cgs) may be negative at a few points of a table, while cgg must be
positive everywhere. The diagonal terms css and cdd (the charge of a terminal against its own voltage) are
positive in both models and take the overlap of their side. They are the capacitance that a device adds to a
node when its other terminals stay still, such as the source of a cascode or the drain of a current source,
and in saturation cdd is little more than the overlap.

Derived on lookup: gm/ID, gm/gds, ID/W (A/um) and ft = gm/(2 pi cgg).

Every table also records its kit, device, model name, corner, model section, the library file, the number of
model files that section reads and one SHA-256 over all of them, the ngspice version, the width, the
temperatures, the whole grid, the vector mapping and the command line.

Grids
-----

.. list-table::
   :header-rows: 1

   * - Axis
     - SKY130, default
     - SG13G2, default
     - Short grid (``--short``)
   * - temperature (degC)
     - -55, -35, -15, 5, 27, 50, 75, 100, 125
     - -55, -35, -15, 5, 27, 50, 75, 100, 125
     - as given
   * - L (um)
     - 0.15, 0.16, 0.17, 0.18, 0.182, 0.19, 0.2, 0.22, 0.25, 0.253, 0.3, 0.35, 0.42, 0.5, 0.505, 0.6, 0.7, 0.85,
       1, 1.01, 1.25, 1.5, 2, 2.02, 2.5, 3, 4
     - 0.13, 0.15, 0.18, 0.21, 0.25, 0.3, 0.35, 0.42, 0.5, 0.6, 0.7, 0.85, 1, 1.25, 1.5, 2, 2.5, 3, 4
     - minimum, 0.5, 1, 2, 4
   * - VSB (V)
     - 0, 0.2, 0.4, 0.6
     - 0, 0.15, 0.3, 0.45
     - 0, 0.4 (SG13G2: 0, 0.3)
   * - VDS (V)
     - 0.05 to 0.15 by 0.025, then 0.2 to 0.4 by 0.05, 0.5 to 1.0 by 0.1, 1.2, 1.5, 1.8
     - 0.05 to 0.15 by 0.025, then 0.2 to 0.4 by 0.05, 0.5 to 1.0 by 0.1, 1.2
     - 0.1, 0.2, 0.4, 0.9, 1.5 (SG13G2: 0.1, 0.2, 0.4, 0.6, 1.0)
   * - VGS (V)
     - 0 to 1.8 by 0.01
     - 0 to 1.2 by 0.01
     - 0 to VDD by 0.025

The SKY130 models are binned in L. nfet_01v8 jumps by about 7 % between 0.181 and 0.182 um, and both devices
have a kink at 0.25, 0.5, 1 and 2 um, so each of these edges has a second node just above it. The lookup then
never interpolates across a jump or a kink. The nodes under 0.25 um are dense because the weak-inversion current
of pfet_01v8 at fixed VGS falls by a factor of about six from 0.15 to 0.18 um.

Lookup
------

``empsize.gmid`` reads a table and interpolates in temperature, L, VSB and VDS, which gives every quantity as a
curve over VGS. The interpolation follows the device physics, so that it holds from weak to strong inversion:

- id, gm, gds, gmbs and the derived quantities are interpolated in their logarithm, because they go as
  exp(VGS/(n UT)) in weak inversion. Capacitances, vth and vdsat are interpolated as they are.
- Temperature is mapped to 1/T (kelvin), because the exponent goes as (VGS - VT(T))/T with VT linear in T.
- L is mapped to 1/L, because the current goes as W/L.
- VSB is mapped to sqrt(0.8 V + VSB), so that the body effect on VT is linear.
- VDS is mapped to log(VDS) for every quantity except gds, because id and gm rise as VDS in the linear region.
  gds falls steeply from the linear region into saturation, where log(VDS) crowds the nodes, so it takes VDS itself.

Each axis takes a Lagrange polynomial through the nearest nodes: four (a cubic) in temperature, L, VSB and VDS,
fewer where the axis has fewer. The SKY130 bin edges in L are jumps or kinks, and a cubic across one rings. We
therefore split the L axis at every node that lies within 2 % above the one before (the second node of a bin edge)
and at every step wider than a factor of 1.5, and the cubic stays inside its segment, shifted inwards at its ends.
A point between the two nodes of a bin edge, or in a wider step, is interpolated linearly between them. On the
default grids no step is wider than 1.34, while every step of the short grid is, so the test tables keep the
linear form in L. Along VGS every quantity is interpolated linearly, in the logarithm for the first group.
``Table(..., linear=True)`` and ``check --linear`` keep the plain linear lookup of earlier versions for comparison.

A bias given as gm/ID is turned into VGS on the falling side of the gm/ID curve, at its first crossing after the
weak-inversion peak. Any quantity is then read at that VGS.

.. code-block:: python

   from empsize.gmid import load
   table = load("sky130A", "nfet_01v8", "tt")
   density = table.at("id_w", length=1.0, vds=0.9, gmid=15, temp=125)

A lookup outside the grid on any axis, including a gm/ID that the curve does not reach, raises ``GridError``
with the axis and its range. Tables are never extrapolated.

Temperatures between the built ones
-----------------------------------

The sizer reads the tables at corner temperatures, which are -55, 27 and 125 degC in every specification of the
project, and at any other temperature that a specification adds. A table interpolates in temperature only when
its temperature axis is as fine as the default grid of its kit, that is, when it has at least the nine default
temperatures and no step wider than the widest default step (25 degC). The tables of ``make lut`` meet this, and
hold id, gm and gds within 2 % between their temperatures but for one gds point of sg13_lv_pmos at 2.73 %
(section Between grid points).

A coarser table, such as one built with ``--temps -55,27,125``, answers exactly at its built temperatures (within
1e-6 degC) and refuses every other temperature inside its range with one line:

.. code-block:: none

   pfet_01v8 tt table holds -55, 27, 125 degC, not 60 degC; build it with the default temperatures (empsize lut --kit sky130A --dev pfet_01v8)

At a built temperature the lookup takes that node alone, so the figures are those of the build. A temperature
outside the range still raises ``GridError``. The refusal is a ``TemperatureError`` and not a ``GridError``,
because the sizer passes over a ``GridError`` as a choice of L or gm/ID that does not fit. A table whose kit
is not on this machine, or that records no kit, is treated as coarse.

We made this choice because a coarse table interpolating in temperature is far off, and nothing in a sizing run
shows it. The pfet_01v8 table built with ``--temps -55,27,125``, read with the refusal switched off, misses the
fresh operating points at 200 temperatures between its nodes by these worst errors:

.. list-table:: pfet_01v8 of sky130A at tt, three temperatures, interpolated between them
   :header-rows: 1

   * - Region
     - Points
     - id
     - gm
     - gds
   * - weak
     - 11
     - 11.39 %
     - 14.75 %
     - 50.70 %
   * - moderate
     - 69
     - 7.70 %
     - 14.49 %
     - 21.86 %
   * - strong
     - 120
     - 7.38 %
     - 6.52 %
     - 22.49 %

These figures were made with the table of the commands in section Between grid points and this code, run from
the project root:

.. code-block:: python

   from empsize import Kit, lutcheck
   from empsize.gmid import load

   table = load("sky130A", "pfet_01v8", "tt", "build/lut_temps")
   table.between = True
   points = lutcheck.draw(table, 200, 11, between=True)
   rows = lutcheck.compare(table, points, lutcheck.fresh(Kit("sky130A"), "pfet_01v8", "tt", points, "build/check_forced"))
   print(lutcheck.report(lutcheck.worst(rows), rows, "forced"))

The readers of the tables ask for these temperatures:

.. list-table::
   :header-rows: 1

   * - Caller
     - Temperatures
   * - ``empsize size`` and the ``size`` method of the blocks
     - those of the specification, checked against every table of every corner before the first run
   * - ``python3 -m empsize.sizecheck``
     - those of the specification, through the sizer
   * - ``python3 -m empsize.gmid plot``
     - the ends of the table and 27 degC, each where the table holds it
   * - ``python3 -m empsize.lutcheck``
     - drawn, as described below
   * - tests of the sizer and the tables
     - -55, 27 and 125 degC of the test specifications, and 27 degC where none is given

``empsize predict``, ``python3 -m empsize.margins``, ``python3 -m empsize.study`` and ``empsize verify`` simulate
the netlist and read no table. No caller on the tables of ``make lut`` is refused.

Checks
------

``tests/test_lut.py`` builds a table of each of the four devices (tt, -55, 27 and 125 degC, L of 0.5 and 1 um)
and compares it with a second ngspice run of one device at a grid point, which takes gm, gds and gmb from
central differences of the drain source's current and cgg from the gate's AC current at 1 MHz:

- id, gm and gds agree within 1 % at each temperature,
- ft of the table agrees within 2 % with gm/(2 pi cgg) of the second run, so a missing overlap capacitance fails,
- the gm/ID plateau in weak inversion agrees within 15 % with 1/(n UT), where n = 1 + gmb/gm from the second
  run and UT is taken at the table's temperature. UT moves by a factor of 1.8 over the range, so a swapped
  temperature or a factor of 2 fails.

The same file counts one ngspice process and one ``.lib`` line per corner, and checks the refusals of bad
input. ``tests/test_gmid.py`` holds the lookup to a synthetic table in both orders of every axis, with a
quantity that is linear in the lookup's own coordinates and so must be read exactly.

Between grid points
-------------------

The checks above compare a table with a second simulation only at grid points, while the sizer reads the
tables between them. ``python3 -m empsize.lutcheck`` draws random points inside the grid of a built table
(numpy ``default_rng`` with the given seed, uniform in temperature, VSB, VDS and VGS and uniform in log L, with
VGS from 0.2 V under the vth of the nearest node to the top of the grid). It runs one ngspice process per device
and corner that loads the models once and then takes one ``.op`` per point (``alterparam`` of L and ``reset``,
``option temp`` and ``alter`` of the sources), reading id, gm and gds from the device as the table build does.
Each point is put in a region by the gm/ID of its operating point:

.. list-table::
   :header-rows: 1

   * - Region
     - gm/ID (1/V)
   * - weak inversion
     - 20 and above
   * - moderate inversion
     - 10 to 20
   * - strong inversion
     - under 10

On a table that does not interpolate in temperature, the temperature of each point is one of the built ones,
each as likely. With ``--between`` every temperature is drawn strictly between two built ones instead: uniform
over the range as above, rounded to 0.001 degC and kept at least 0.001 degC inside its interval. L, VSB and VDS
are those of the same seed without ``--between``. On a coarse table every such point is refused, no point is
simulated, and the command prints the count and the first refusal under the region table (``refused: 200 of 200
points, the first with: ...``).

The command prints the worst error of id, gm and gds in each region and lists every one over 2 %, with its
point. It returns 1 when there is such a miss and 2 when it cannot run (a missing or unreadable table, a failed
or silent simulation, no points, ``--between`` on a table of one temperature). A run whose points are all
refused returns 0, because the table then answers at none of the temperatures between its nodes.
``tests/test_lutcheck.py`` runs the same check with 24 points (seed 11) on each of the small test tables, one test
per device and region, and tests the check itself.

The tables below are worst errors at 200 points, tt, seed 11, each made by
``python3 -m empsize.lutcheck --kit KIT --dev DEVICE --points 200 --seed 11`` with the options given.
*Before* is the plain linear lookup (``--linear``) on the previous default grid (11 lengths, temperatures -55,
27 and 125 degC). *Lookup only* is the first logarithmic lookup on that grid, which was linear in L and took gds
linearly in VDS. *After* is the present lookup, with its cubics in L and in VDS for gds, on the present default
grid (the tables of ``make lut``). The previous grid is rebuilt by
``python3 -m empsize lut --kit KIT --dev DEVICE --corners tt --temps -55,27,125 --lengths L --out build/lut_old``
with L the old list of the grid table above (``0.15,0.18,0.25,0.35,0.5,0.7,1,1.5,2,3,4`` on SKY130 and
``0.13,0.18,0.25,0.35,0.5,0.7,1,1.5,2,3,4`` on SG13G2), and read with ``--tables build/lut_old``. The VGS of a
point depends on the vth at its nearest node, so the point counts of the two grids differ slightly. The *before*
and *lookup only* figures were made while the lookup still interpolated between -55, 27 and 125 degC. The
previous grid now answers at those three temperatures alone, so the same command draws its points there and no
longer remakes these two columns.

.. list-table:: nfet_01v8 of sky130A at tt, worst error, over 2 % in bold
   :header-rows: 1

   * - Region
     - Points (previous, present grid)
     - id before
     - gm before
     - gds before
     - id lookup only
     - gm lookup only
     - gds lookup only
     - id after
     - gm after
     - gds after
   * - weak
     - 32, 32
     - **145.61 %**
     - **107.30 %**
     - **128.17 %**
     - **32.16 %**
     - **31.02 %**
     - **48.42 %**
     - 0.18 %
     - 0.32 %
     - 0.68 %
   * - moderate
     - 27, 27
     - **14.16 %**
     - **11.43 %**
     - **60.68 %**
     - **14.70 %**
     - **12.17 %**
     - **38.37 %**
     - 0.47 %
     - 0.45 %
     - 1.10 %
   * - strong
     - 141, 141
     - **7.21 %**
     - **6.99 %**
     - **46.07 %**
     - **6.84 %**
     - **3.32 %**
     - **25.76 %**
     - 0.32 %
     - 0.28 %
     - 1.54 %

.. list-table:: pfet_01v8 of sky130A at tt, worst error, over 2 % in bold
   :header-rows: 1

   * - Region
     - Points (previous, present grid)
     - id before
     - gm before
     - gds before
     - id lookup only
     - gm lookup only
     - gds lookup only
     - id after
     - gm after
     - gds after
   * - weak
     - 11, 12
     - **331.46 %**
     - **249.29 %**
     - **659.60 %**
     - **10.42 %**
     - **15.21 %**
     - **50.06 %**
     - 0.21 %
     - 0.36 %
     - 0.87 %
   * - moderate
     - 70, 68
     - **355.36 %**
     - **252.27 %**
     - **451.50 %**
     - **7.83 %**
     - **15.37 %**
     - **24.66 %**
     - 0.18 %
     - 0.29 %
     - 1.28 %
   * - strong
     - 119, 120
     - **20.31 %**
     - **11.44 %**
     - **172.50 %**
     - **9.84 %**
     - **12.53 %**
     - **25.30 %**
     - 0.13 %
     - 0.30 %
     - 1.84 %

.. list-table:: sg13_lv_nmos of ihp-sg13g2 at tt, worst error, over 2 % in bold
   :header-rows: 1

   * - Region
     - Points (previous, present grid)
     - id before
     - gm before
     - gds before
     - id lookup only
     - gm lookup only
     - gds lookup only
     - id after
     - gm after
     - gds after
   * - weak
     - 40, 41
     - **252.22 %**
     - **207.61 %**
     - **239.82 %**
     - **8.22 %**
     - **9.64 %**
     - **20.58 %**
     - 0.26 %
     - 0.28 %
     - 1.56 %
   * - moderate
     - 30, 33
     - **10.29 %**
     - **9.74 %**
     - **30.63 %**
     - **3.98 %**
     - **3.75 %**
     - **9.49 %**
     - 0.18 %
     - 0.13 %
     - 1.36 %
   * - strong
     - 130, 126
     - **5.48 %**
     - **7.29 %**
     - **31.54 %**
     - **2.24 %**
     - **3.03 %**
     - **10.92 %**
     - 0.15 %
     - 0.33 %
     - 1.85 %

.. list-table:: sg13_lv_pmos of ihp-sg13g2 at tt, worst error, over 2 % in bold
   :header-rows: 1

   * - Region
     - Points (previous, present grid)
     - id before
     - gm before
     - gds before
     - id lookup only
     - gm lookup only
     - gds lookup only
     - id after
     - gm after
     - gds after
   * - weak
     - 46, 46
     - **255.52 %**
     - **207.06 %**
     - **483.03 %**
     - **5.85 %**
     - **6.26 %**
     - **32.30 %**
     - 0.26 %
     - 0.34 %
     - 1.80 %
   * - moderate
     - 33, 32
     - **30.53 %**
     - **16.36 %**
     - **64.51 %**
     - **3.02 %**
     - **2.94 %**
     - **10.56 %**
     - 0.14 %
     - 0.13 %
     - **2.73 %**
   * - strong
     - 121, 122
     - **8.97 %**
     - **7.56 %**
     - **39.02 %**
     - **3.27 %**
     - **3.39 %**
     - **11.12 %**
     - 0.11 %
     - 0.29 %
     - 1.15 %

With the present lookup and grid, id, gm and gds hold 2 % in every region of every device but one: gds of
sg13_lv_pmos in moderate inversion misses by 2.73 % at one point (L 2.66 um, VDS 0.173 V, -5.9 degC), between the
VDS nodes at 0.15 and 0.2 V. The worst id is 0.47 % and the worst gm 0.45 %, both of nfet_01v8 in moderate
inversion. The first logarithmic lookup held id and gm of nfet_01v8 in weak inversion to 3.0 % only, and gds to
5 to 21 %.

We traced the gds misses by moving every coordinate of each point but one to its nearest node (the 200 points,
seed 11, tt, of the command above, with fresh ``.op`` runs, in a script that is not part of the project). Along VGS and VSB alone gds stays within 0.8 %. Along L the linear form missed by up to 6.5 % on SKY130
and 2.3 % on SG13G2, because DIBL and channel-length modulation make gds bend in 1/L. The cubic inside a bin
follows it to 1.6 %, and brings id and gm under 0.5 % along L as well. Most of the rest lay along VDS, at the bend
of gds from the linear region into saturation: under 0.1 V in weak and moderate inversion, where the bend is two
to three UT wide and the nodes were 0.05 V apart, and near vdsat in strong inversion, where the SKY130 nodes were
0.2 V apart above 0.6 V. Along temperature alone gds of pfet_01v8 missed by up to 5.2 % and that of sg13_lv_pmos
by 3.2 % with five temperatures. With the cubics on the previous nodes gds still missed by 2.5 to 6.4 %. The
present grid adds VDS nodes at the bend and four temperatures, which brought the worst gds to 0.68 to 1.85 % on
every device and region but the one point above. The cost is in ``doc/performance.rst``: the build takes 2.6
times as long and the tables 3.1 times the room.

We also tried gds in log(VDS), the Early voltage id/gds and gm/gds in place of gds, 1/L squared as the L
coordinate, monotone and spline interpolants along VDS, and gds split into its weak-inversion linear-region term
(taken from id) and the rest, all on the previous nodes. None held the four devices better than the cubic in VDS.
The split fails where gds of the model differs from the slope of its id, which it does by up to 23 % for
sg13_lv_pmos in weak inversion.

Between the built temperatures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below compare two pfet_01v8 tables at tt, both read with ``--between`` (200 points, seed 11). The
coarse table has the default grid in L, VSB, VDS and VGS and the three temperatures of the specifications, and
the default table is that of ``make lut``. They were built and checked by these commands:

.. code-block:: none

   python3 -m empsize lut --kit sky130A --dev pfet_01v8 --temps -55,27,125 --jobs 2 --out build/lut_temps
   python3 -m empsize lut --kit sky130A --dev pfet_01v8 --corners tt --jobs 2 --out build/lut_default
   python3 -m empsize.lutcheck --kit sky130A --dev pfet_01v8 --points 200 --seed 11 --tables build/lut_temps --work build/check_temps --between
   python3 -m empsize.lutcheck --kit sky130A --dev pfet_01v8 --points 200 --seed 11 --tables build/lut_temps --work build/check_temps
   python3 -m empsize.lutcheck --kit sky130A --dev pfet_01v8 --points 200 --seed 11 --tables build/lut_default --work build/check_default --between

The first build (five corners, 6156 sweeps each) took 106 s and the second (tt alone, 18468 sweeps) 90 s, beside
other jobs on the machine.

.. list-table:: pfet_01v8 of sky130A at tt, worst error at 200 points, seed 11
   :header-rows: 1

   * - Table and mode
     - Region
     - Points
     - id
     - gm
     - gds
   * - -55, 27, 125 degC, ``--between``
     - every region
     - 0 (200 refused)
     - none
     - none
     - none
   * - -55, 27, 125 degC, at the built temperatures
     - weak
     - 24
     - 0.29 %
     - 0.37 %
     - 0.74 %
   * -
     - moderate
     - 56
     - 0.18 %
     - 0.20 %
     - 0.99 %
   * -
     - strong
     - 120
     - 0.13 %
     - 0.30 %
     - 1.41 %
   * - default, ``--between``
     - weak
     - 12
     - 0.21 %
     - 0.36 %
     - 0.87 %
   * -
     - moderate
     - 68
     - 0.18 %
     - 0.29 %
     - 1.28 %
   * -
     - strong
     - 120
     - 0.13 %
     - 0.30 %
     - 1.84 %

The coarse table refuses every point between its temperatures with the line of section Temperatures between the
built ones (the first at -31.857 degC) and returns 0. At its own temperatures it holds 2 % like the default
table. On the default table the ``--between`` points differ from those of the plain draw by at most 0.001 degC,
so its figures are those of the *after* columns above.

The small test tables keep their short grid and their three temperatures, so their points are drawn at -55, 27
and 125 degC. The tests list their lookups between grid points as known misses (worst errors of 5 to 124 % with
24 points), because five lengths, two VSB and five VDS points are far too few for 2 %.

Plots
-----

The plots below are made from the default tables at tt, VDS = VDD/2 and VSB = 0, by
``python3 -m empsize.gmid plot`` after the four ``empsize lut`` commands.

.. image:: figures/lut_sky130A_nfet_01v8.png
.. image:: figures/lut_sky130A_pfet_01v8.png
.. image:: figures/lut_ihp-sg13g2_sg13_lv_nmos.png
.. image:: figures/lut_ihp-sg13g2_sg13_lv_pmos.png

The SKY130 pfet_01v8 has a second hump in gm/ID near 0.01 uA/um, strongest at -55 degC. A gm/ID target on that
hump has more than one VGS, and the lookup takes the lowest, so the sizer should keep PMOS targets under about
20 /V.
