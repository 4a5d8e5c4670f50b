Performance
===========

Transistor tables
-----------------

A table build loads the models of a corner once and runs every sweep of that corner in the same ngspice
process (Transistor tables, section How a table is built). In the benchmark below each of the 81 one-length
processes of the default grid costs about 7 s of processor time for 260 sweeps (575.0 s in all), and most of that
is the load of the SKY130 models through the ``.lib`` line of the combined library, since a VGS sweep of 181
points takes milliseconds. The same corner read through the ``.include`` lines of its section, as the benches and
the sizer read it, loads far faster: ``python3 -m empsize predict fcota --kit sky130A`` solves the whole OTA in
under a second. The table decks keep the single ``.lib`` line, which the tests count as the one load of a corner.

.. list-table:: ``python3 -m empsize.bench lut --jobs 3`` (sky130A, nfet_01v8, corners tt, ss and ff, default grid with five temperatures and 27 lengths)
   :header-rows: 1

   * - Cores (workers)
     - Per corner: processes, elapsed, processor time
     - Per length: processes, elapsed, processor time
     - Ratio elapsed
     - Ratio processor time
   * - 8 (3), with other jobs on most cores
     - 3, 69.7 s, 128.6 s
     - 81, 208.4 s, 575.0 s
     - 2.99
     - 4.47

The previous default grid (11 lengths, -55, 27 and 125 degC) gave these figures with the same command at
``--temps -55,27,125``:

.. list-table:: ``python3 -m empsize.bench lut`` on the previous default grid
   :header-rows: 1

   * - Cores (workers)
     - Per corner: processes, elapsed, processor time
     - Per length: processes, elapsed, processor time
     - Ratio elapsed
     - Ratio processor time
   * - 8 (8), the whole machine
     - 3, 35.5 s, 73.9 s
     - 33, 57.8 s, 354.9 s
     - 1.63
     - 4.80
   * - 2 (2), ``taskset -c 0,1 ... --jobs 2``
     - 3, 51.2 s, 70.6 s
     - 33, 160.6 s, 304.1 s
     - 3.14
     - 4.31

With more cores than corners the per-length build spreads its processes over all of them, while the per-corner
build keeps some idle, so the elapsed ratio understates the work saved. The ratio of processor time is the
measure of the model loads avoided.

Without the tool
----------------

Without this tool a table is usually built with one ngspice run per bias point, or at best one per length. The
same benchmark builds a small grid all three ways side by side (tt, 27 degC, L of 0.5 and 1 um, VSB = 0, VDS of
0.2 and 0.9 V, VGS from 0 to 1.8 V by 0.2 V, 40 bias points) and checks that the tables agree. A lone operating
point starts from its own initial guess, so that table is held to 1e-4 of the sweep's, and the per-length table
must be equal.

.. list-table:: ``python3 -m empsize.bench lut --jobs 3``, small grid (sky130A, nfet_01v8)
   :header-rows: 1

   * - Build
     - Processes
     - Elapsed
     - Processor time
     - Ratio elapsed
     - Ratio processor time
   * - one process per corner
     - 1
     - 4.7 s
     - 4.6 s
     - 1
     - 1
   * - one process per length
     - 2
     - 6.2 s
     - 12.1 s
     - 1.33
     - 2.63
   * - one process per bias point
     - 40
     - 79.4 s
     - 231.1 s
     - 16.97
     - 50.35

Lookups between grid points
---------------------------

The lookup that holds id and gm to about 2 % between grid points (Transistor tables, section Between grid points)
first needed a finer grid: five temperatures instead of three, 27 lengths instead of 11 on SKY130 and 19 on SG13G2.
The build of ``make lut`` grew by about 2.9 times and the tables by about 3.7 times. Each figure of that grid is one
``python3 -m empsize lut --kit KIT --dev DEVICE --jobs 3`` over the five corners, and each previous one the same
command with ``--temps -55,27,125`` on the previous kit grid. Processor time is that of the ngspice processes.

.. list-table:: Build of the five corners, previous grid and the grid of 27 and 19 lengths
   :header-rows: 1

   * - Device
     - Sweeps per corner
     - Elapsed
     - Processor time
     - Five tables
   * - nfet_01v8, previous
     - 1716
     - 33.9 s
     - 73.3 s
     - 46.3 MB
   * - nfet_01v8, 27 or 19 lengths
     - 7020
     - 110.5 s
     - 227.2 s
     - 189.9 MB
   * - pfet_01v8, previous
     - 1716
     - 34.4 s
     - 73.1 s
     - 45.7 MB
   * - pfet_01v8, 27 or 19 lengths
     - 7020
     - 106.9 s
     - 239.5 s
     - 188.7 MB
   * - sg13_lv_nmos, previous
     - 1452
     - 17.0 s
     - 36.6 s
     - 24.4 MB
   * - sg13_lv_nmos, 27 or 19 lengths
     - 4180
     - 41.9 s
     - 85.3 s
     - 70.1 MB
   * - sg13_lv_pmos, previous
     - 1452
     - 21.1 s
     - 42.0 s
     - 27.4 MB
   * - sg13_lv_pmos, 27 or 19 lengths
     - 4180
     - 46.8 s
     - 95.1 s
     - 79.0 MB

In all, the four devices took 106.4 s (225.0 s of processor time, 143.7 MB) on the previous grid and 306.1 s
(647.0 s, 527.7 MB) on the grid of 27 and 19 lengths.

The cubics of the lookup left gds 2.5 to 6.4 % off, along VDS at the bend from the linear region into saturation
and along temperature (Transistor tables, section Between grid points). The present grid therefore adds VDS nodes
at that bend (0.075, 0.125 and 0.25 V, and 0.35, 0.7 and 0.9 V), 19 of them on SKY130 and 17 on SG13G2, and nine
temperatures (-55 to 125 degC by about 20 degC) in place of five, and the tables hold two more quantities (css
and cdd, for the sizer's node capacitances). Each figure below is
``/usr/bin/time -f '%e %U %S' python3 -m empsize lut --kit KIT --dev DEVICE --jobs 3`` over the five corners,
run one device after the other beside other jobs on the eight-core machine. Processor time is user and system
time of the command and its ngspice processes, and the size is that of the five tables.

.. list-table:: Build of the five corners on the present grid
   :header-rows: 1

   * - Device
     - Sweeps per corner
     - Elapsed
     - Processor time
     - Five tables
   * - nfet_01v8
     - 18468
     - 273.3 s
     - 550.6 s
     - 584 MB
   * - pfet_01v8
     - 18468
     - 252.7 s
     - 499.0 s
     - 584 MB
   * - sg13_lv_nmos
     - 11628
     - 123.3 s
     - 246.6 s
     - 230 MB
   * - sg13_lv_pmos
     - 11628
     - 141.2 s
     - 282.5 s
     - 252 MB

In all, ``make lut`` now takes 790.5 s (1578.7 s of processor time) and writes 1650 MB, 2.6 times the time and
3.1 times the size of the grid before it. The lookup costs more as well. On the tt table of nfet_01v8 the previous
code loaded the table in 0.16 s and gave the curves of one (L, VDS, VSB, temperature) in 0.51 ms. The present code
takes 1.94 s and 5.19 ms (``gmid.load`` and then ``Table.curves`` at 200 random points, seed 11, timed with
``time.perf_counter`` in one Python process, a script that is not part of the project), because the cubics read four nodes
on each axis where the linear form read two. The curves of each point are cached, so the sizer feels little of
it: ``empsize size fcota`` reads six tables and runs in about 20 s, most of it in the ngspice runs of the bias.
