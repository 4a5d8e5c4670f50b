CI budget
=========

CI must end within 60 minutes, also on a machine with two cores. ``.ci/run`` installs the Python packages,
runs the tests, builds the views of cgmbias and fcota and the primitive test cells from source, runs the own
layout checks (centroid, guard ring, compliance on the extracted fcota), runs ``empsize trim cgmbias`` and the
constant-gm study, runs ``signoff run`` on ``signoff/primitives.toml`` (drc and lvs) and on ``signoff/fcota.toml``
whole, and prints the pending list.

Measured runs
-------------

The runs below are ``bash .ci/run`` in fresh clones of main with an empty HOME and ``CI=true``, on the commit that
added the trim command. The two-core run was made with ``taskset -c 6,7`` while two eight-core runs were under way
one after the other, so both figures are pessimistic.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - Time
   * - eight-core run, beside the two-core run
     - 8
     - 781 s (spec 257 s)
   * - two-core run
     - 2
     - 1650 s (spec 853 s, faults 482 s)

The tests took 220 s of the total on eight cores and 217 s on two (279 tests), ``empsize trim`` about 7 s and the
constant-gm study about 8 s on eight cores. The release before, alone on the machine, took 702 s on eight cores.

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
     - 8 codes, one operating point and two AC sweeps each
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
     - 80
     - 13 sizer runs of 6 operating points each, one loop bench and one operating point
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
   * - total
     - 363
     -

Every later row or corner adds its runs here.
