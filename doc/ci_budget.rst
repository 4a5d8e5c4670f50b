CI budget
=========

CI must end within 60 minutes, also on a machine with two cores. ``.ci/run`` installs the Python packages,
runs the tests, builds the views of cgmbias and fcota, the SG13G2 netlist of cgmbias and the primitive test cells
from source, runs the own layout checks (centroid, guard ring, compliance on the extracted fcota), runs
``empsize trim cgmbias`` and the constant-gm study on both kits and the headroom study of the SG13G2 bias, runs
``signoff run`` on ``signoff/primitives.toml`` (drc and lvs), on ``signoff/fcota.toml`` and on
``signoff/fcota_sg13g2.toml`` whole, and prints the pending list.

Both cells are extracted with wire resistance (``parasitics = "rc"``), and ngspice solves every bench with KLU
(``[spice] options = "klu"``), except the noise deck, which selects Sparse because ngspice runs no ``.noise`` with
KLU.

Measured runs
-------------

Every run below is ``bash .ci/run`` in a fresh clone with an empty HOME and ``CI=true``, on the design of the
repairs issue, after every ``.op`` of the OTA benches was made to converge directly. A two-core run was pinned to two
cores with ``taskset``, and most of them ran beside other runs on the remaining cores of the eight-core machine, so
their times are pessimistic. The configuration was changed in the clone alone: ``bias_wires`` and ``ota_wires`` of
``[vars]`` for the extraction, and ``[spice] options`` for the solver.

.. list-table::
   :header-rows: 1

   * - Extraction (bias, OTA)
     - Solver
     - Cores
     - Beside it
     - Time
     - spec, faults
   * - rc, rc
     - KLU
     - 8
     - nothing
     - 1241 s
     - 496 s, 544 s
   * - rc, rc
     - Sparse
     - 8
     - nothing
     - 3612 s
     - 1545 s, 1826 s
   * - rc, rc
     - KLU
     - 2
     - the Sparse run below on two other cores
     - 2657 s
     - 1503 s, 959 s
   * - rc, rc
     - Sparse
     - 2
     - the KLU run above on two other cores
     - stopped after 82 minutes, with the spec check still running (bias, loop, startup and tempco done)
     - more than 4900 s, not reached
   * - rc, rc
     - KLU
     - 2
     - the two runs below, each on two other cores
     - 2895 s
     - 1772 s, 895 s
   * - c, rc
     - KLU
     - 2
     - the runs above and below
     - 1830 s
     - 658 s, 942 s
   * - c, c
     - KLU
     - 2
     - the two runs above
     - 808 s
     - 404 s, 185 s

rc on both cells with KLU fits on two cores with about 15 minutes to spare, and Sparse does not fit. The tests
took 136 to 155 s of each run, ``empsize trim`` about 7 s and the constant-gm study about 8 s.

Later runs of ``bash .ci/run`` in a fresh clone with an empty HOME and ``CI=true``, with rc on both cells and KLU:

.. list-table::
   :header-rows: 1

   * - Code
     - Cores
     - Beside it
     - Time
     - tests, spec, faults
   * - verify, datasheet, API and the new-user failures
     - 8
     - ``empsize verify`` on five cores and table builds on three
     - 1993 s
     - 212 s, 1095 s, 625 s
   * - the same with the lookup between grid points
     - 8
     - nothing
     - 1445 s
     - 223 s, 522 s, 637 s
   * - the same, pinned with ``taskset -c 0,1``
     - 2
     - nothing
     - 3560 s
     - 291 s, 2043 s, 1148 s
   * - tables and sizer between grid points, nodesets from the design's point at ss and -55 degC (commit 00ea7bf),
       pinned with ``taskset -c 0,1``
     - 2
     - the same commit on the six other cores (``taskset -c 2-7``)
     - 2777 s
     - 425 s, 1501 s, 770 s
   * - the same commit, pinned with ``taskset -c 2-7``
     - 6
     - the two-core run above
     - 1533 s, failed (the fault ``mirror_ratio_up``, E2 in ``doc/design_review.rst``)
     - 392 s, 565 s, 510 s
   * - SG13G2 bias in sign-off, both configurations (commit e7bb1ce)
     - 8
     - SG13G2 sign-off runs and studies on three cores, and a test suite, during its first ten minutes
     - 952 s
     - 301 s, 249 s + 13 s, 306 s + 17 s
   * - the SG13G2 string placed again (commit 4ac67bf), pinned with ``taskset -c 0,1``
     - 2
     - sizer runs of helpers on cores 4 to 7 and a test suite on cores 2 to 7
     - 2093 s
     - 349 s, 991 s + 41 s, 586 s + 46 s

   * - the boosted SG13G2 fcota with its OTA rows, step bench and faults (commit 7b3b813), pinned with
       ``taskset -c 6,7``
     - 2
     - ``empsize verify`` on three cores, table builds on four, a test suite and sizer runs during parts of it
     - 2850 s, failed (a pending row not on the locked list, mended in the next commits)
     - 593 s, 1148 s + 298 s, 671 s + 57 s

In the last three rows the second figure of spec and faults is ``signoff/fcota_sg13g2.toml``, whose bias and startup
benches run on the schematic of cgmbias alone. SG13G2 adds about 90 s to the two-core run, and the two-core run
ends 1507 s inside the budget of 60 minutes. With the boosted OTA on the schematic at every SG13G2 corner (the loop,
tempco, offset, noise and step benches, and the faults ``mirror_ratio_up``, ``mirror_ratio_down``,
``cascode_length_cut`` and ``booster_off``), SG13G2 adds 355 s to the two-core run (spec 298 s, faults 57 s),
and the run of commit 7b3b813 ends 750 s inside the budget although the machine was loaded beside it. The tests
grew to 593 s on two cores, the largest part of the growth since the run of commit 4ac67bf. On eight cores, ``signoff run -j 8
signoff/fcota_sg13g2.toml`` alone took 192 s on commit 92cd102 (spec 121 s, faults 70 s), with two helpers'
runs of two ngspice processes each beside it.

The two-core run of the lookup work ended 40 s inside the budget of 60 minutes. The two-core run of commit
00ea7bf ends 823 s inside it, although its tests take 134 s more (the sizer against the loop bench, the nodesets,
the re-solve and the start-up checks). Its spec check took 1501 s against 2043 s and its faults 770 s against
1148 s. The runs side by side on four cores each (below) put the gain of the nodesets at 10 % and 8 %, so they
explain only part of that difference, and the rest has not been traced. The two-core runs also differ in what
ran beside them.

The runs of the spec and faults checks that cost the most on two cores with rc and KLU, as the sum of the times of
their ngspice runs (from the run folders of the first two-core run above):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds in all
     - Seconds a run
   * - bias
     - 36
     - 1480
     - 41
   * - fault ``mirror_ratio_up``, its row again
     - 18
     - 1003
     - 56
   * - fault ``startup_disabled``, its row again
     - 18
     - 862
     - 48
   * - fault ``cascode_length_cut``, its row again
     - 18
     - 776
     - 43
   * - fault ``mirror_ratio_down``, its row again
     - 18
     - 518
     - 29
   * - loop
     - 19
     - 355
     - 19
   * - startup
     - 18
     - 345
     - 19
   * - tempco
     - 1
     - 84
     - 84
   * - offset
     - 30
     - 56
     - 2

The faults on the design point cost more a run than the rows, because a patched design starts far from the
nodeset of the benches and its ``.op`` falls back on gmin stepping. With capacitance only and the benches of the
release before, the whole run took 781 s on eight cores and 1650 s on two.

Nodesets from the design's own point
------------------------------------

The OTA benches now start from ``build/fcota/fcota_nodeset.spice`` and the bias bench from
``build/cgmbias/cgmbias_nodeset.spice``, both written by ``make all`` from the design's operating point, so that a
fault's patched design starts from its own point. Both versions ran ``signoff run -j 4 signoff/fcota.toml`` side by
side on the eight-core machine, each in its own clone after ``make all``, with the test suite running beside them
for the first six minutes:

.. list-table::
   :header-rows: 1

   * - Version
     - spec
     - faults
   * - before, typed nodeset of the OTA benches and four nodes in the bias bench (commit 45f5aa4)
     - 1069 s
     - 538 s
   * - after, nodesets written by the build
     - 957 s
     - 495 s
   * - ratio
     - 0.90
     - 0.92

The gain is small, because on the extracted netlists the typed nodeset already let every ``.op`` of the rows
converge directly (no run of the loop and bias benches of either version went through gmin stepping). In the
faults, the patched runs that fell back on gmin stepping went from 7 to 4 of 54 (``cascode_length_cut`` from 3 to
0, ``mirror_ratio_up`` stays at 4, all at 125 degC, where its sources four times too wide push FN to within 30 mV of
VDD). Each fault's ``make all`` now also solves three operating points for each nodeset, about 4 s. In the run
after, the fault ``startup_disabled`` ended in an error at ff and -55 degC, where its slow ramp left the string
outside the supply twice (E1 and V8 in ``doc/design_review.rst``); the bench now counts such a ramp as not started. Both runs used the nodeset from
the point at ss and -55 degC alone, before the midpoint (E2).

ngspice runs
------------

Every ngspice run has its own folder and one thread, and every Monte Carlo run a fixed seed.

.. list-table::
   :header-rows: 1

   * - Source
     - Runs
     - What each run holds
   * - bias bench, 6 corners and 30 mismatch samples at tt
     - 36
     - 8 codes, 4 temperature sweeps of 37 points each
   * - biascard command bench, 6 corners
     - 18
     - the bias bench twice and one resistor unit
   * - startup bench, 6 corners at -55, 27 and 125 degC
     - 18
     - one operating point and three transients
   * - fault ``startup_disabled``, the startup row again
     - 18
     - as above
   * - tests (``tests/test_cgmbias.py``, ``tests/test_cardtc.py``)
     - 9
     - single operating points and short sweeps
   * - tests of the transistor tables (``tests/test_lut.py``)
     - 17
     - 9 table builds of one or two corners on a short grid, 8 second simulations of one device
   * - loop bench on the extracted fcota, 6 corners at -55, 27 and 125 degC and tt at 225 degC
     - 19
     - 8 codes, two operating points and two AC sweeps each
   * - tempco bench, tt
     - 1
     - 8 codes at 10 temperatures
   * - offset bench, 30 mismatch samples at tt
     - 30
     - one operating point
   * - noise bench, tt
     - 1
     - one noise analysis
   * - faults ``mirror_ratio_up``, ``mirror_ratio_down`` and ``cascode_length_cut``, each its row again
     - 54
     - as the loop bench
   * - ``python3 -m empsize.margins`` on the extracted fcota
     - 2
     - one operating point
   * - tests of the sizer and the prediction check (``tests/test_size.py``, ``tests/test_predict.py``)
     - 86
     - 14 sizer runs of 6 operating points each, one loop bench and one operating point
   * - tests of the OTA benches (``tests/test_benches.py``)
     - 5
     - the loop bench on the schematic
   * - tests of the wire study (``tests/test_wires.py``)
     - 4
     - one operating point of a resistor divider
   * - ``empsize trim cgmbias``, 6 corners
     - 12
     - a sweep of 6 resistor units and one of two cores with an ideal Rb, 37 temperatures each
   * - ``python3 -m empsize.study constant-gm``, 6 corners
     - 24
     - the two sweeps of the trim, 8 cores with the kit's resistors, and the MOS parameter extraction
   * - tests of the trim and the study (``tests/test_trim_command.py``, ``tests/test_resistors.py``,
       ``tests/test_constgm.py``)
     - 24
     - one whole trim run, resistor sweeps, core sweeps of one corner and two extractions
   * - tests of verify (``tests/test_verify.py``), every bench of both cells on the schematic at tt with 2
       mismatch samples and a 4 pF load, and the prediction check
     - 26
     - as the benches above, and one operating point
   * - tests of the lookup between grid points (``tests/test_lutcheck.py``), 24 points on each of the four devices,
       the command on 3 points, and 8 points between the temperatures of a table of one length on the default
       temperatures
     - 8
     - one process of operating points each, one model load, and one table build on the short grid
   * - total
     - 412
     -

Every later row or corner adds its runs here.

``empsize verify fcota --corners tt,ss,ff --mc 30 --seed 7 --jobs 5`` is not part of CI. Run once on the rc
netlists beside other runs, it made 378 OTA runs (loop, tempco, offset and noise at three corners, each with 30
samples at every corner) and 285 bias runs (bias, startup and biascard), and took 116 minutes.

The tempco deck now destroys its plots once the gain of a temperature point is read. Each AC run had kept the
operating point of the extracted netlist in its plot, so one run grew to 3.6 GB. The tempco run at tt alone took
55 s on one core after the change (``signoff sim signoff/fcota.toml tempco --corner tt --samples 0 -j 1``, with its
extraction) and gives the same ``gain_var_db`` of 1.2067 dB as the sign-off run before it.
