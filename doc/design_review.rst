Design review
=============

The plan was read by reviewers who had no part in it, with the requirements and the plan alone. Each
finding below names the case that fails, how much it matters, what was changed, and the test, run or
issue that covers it. Findings R1 to R11 and N1 to N4 come from the first review of the plan. C1 to C4
come from a second reading of the plan and the specification, and were checked against the cgmbias
cell as it is now built.

Severity: *high* means a block could pass sign-off and fail in use, *medium* means a check could pass
for the wrong reason, *low* means a cost in time or area.

Accepted findings
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Raising the tail mirror ratio starves the folding branches, so the supply current stays near
       105 uA and the loop gain no longer crosses unity. The run is void and is no catch.
     - medium
     - ``mirror_ratio_up`` is planted on the mirror of the PMOS folding sources and
       ``mirror_ratio_down`` on the tail, each sized so that the OTA still works.
     - faults ``mirror_ratio_up`` (259 uA at ss_rlow, 125 degC) and ``mirror_ratio_down`` (6.85 MHz at
       ff_rhigh, 125 degC), with the loop still closing, in ``signoff run signoff/fcota.toml``
   * - R2
     - The benches print block figures only and extraction renames devices, so the 20 % prediction
       check had nothing to read and an empty miss list would pass.
     - high
     - ``empsize.predict`` runs its own ``.op`` of the schematic and reads each device by name. A
       device with no value fails.
     - ``tests/test_predict.py`` (a renamed device, a missing value and a garbled file fail);
       ``python3 -m empsize predict fcota --kit sky130A``
   * - R3
     - Sizing again in CI from a short table moves widths by many grid steps, so rebuilt views never
       equal committed ones.
     - medium
     - The design point in ``designs/<kit>/`` is source. CI builds every view from it and never
       sizes again.
     - ``designs/sky130A/cgmbias.toml``, ``designs/sky130A/fcota.toml`` and the ``[[rebuilt]]`` entries of
       ``signoff/fcota.toml``; ``tests/test_size.py`` sizes from the small tables and must give
       ``tests/cases/size/fcota_small.toml``
   * - R4
     - Steps of 25 degC from -55 end at 120 degC, and no trim code reaches the tempco bench.
     - medium
     - Ten points in 20 degC steps, worst over the eight codes.
     - ``benches/tempco.sp``, row gain_variation (1.88 dB on the schematic)
   * - R5
     - If start-up fails, the zero-current state is also a valid operating point and the ratio of
       the transient current to it is about 1.
     - high
     - The reference ``.op`` is held at the design point by ``.nodeset``. A run whose reference
       current is under half the design current prints a start ratio of 0.
     - ``benches/startup.sp``, row startup, fault ``startup_disabled``
   * - R6
     - With no SG13G2 layout, a schematic regression of the SG13G2 rows would stand on the pending
       list instead of failing.
     - medium
     - The SG13G2 layout is the project's own pending row, and the spec row is narrowed to the
       extracted items.
     - issue for the SG13G2 sizing; ``signoff/pending``
   * - R7
     - A console script installed from the original clone builds signoff's copy with unpatched
       code, so every build fault fails the faults check.
     - high
     - Make and every fault build call ``python3 -m empsize`` from the project root. The project
       is never installed into the virtual environment.
     - ``tests/test_build.py``, which applies a patch in a scratch copy and finds the netlist changed
   * - R8
     - A 4 um cascode puts 0.91 pF on the folding node, the pole near 28 MHz and the margin near
       47 degrees.
     - high
     - The sizer keeps the folding pole at least 2.5 times the unity-gain frequency and prints it.
     - ``empsize size`` (6.1 at the worst point), ``tests/test_size.py`` (the pole against a hand
       calculation)
   * - R9
     - About 170 core-minutes of simulation miss 60 minutes on two cores.
     - medium
     - ``signoff run -j $(nproc)``, short bench forms in CI, and the run count in
       ``doc/ci_budget.rst``.
     - ``doc/ci_budget.rst``
   * - R10
     - A resistor string on the supply side leaves NMOS switches with almost no gate drive.
     - medium
     - The string is at the source of M2, within 0.1 V of VSS, so NMOS switches are used. A
       generator that moves it to the supply side must choose PMOS switches.
     - ``tests/test_cgmbias.py`` (on-resistance of one switch at ss, 1.62 V, 125 degC)
   * - R11
     - Magic extracts precision poly resistors under width-specific names, and LVS compares names.
     - high
     - The netlister writes the width-specific name for the drawn width, found by extracting
       one-resistor cells.
     - ``signoff/primitives.toml`` (lvs of the resistor test cells) and the cgmbias lvs

Findings not accepted
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Id
     - Claim
     - Why it does not hold
   * - N1
     - The trim vanishes on the extracted resistors.
     - In the combined model library the width-specific resistors wrap the generic models and keep
       their simulated TC. Only the older discrete files lose it, and they are never loaded.
   * - N2
     - The flat-gm optimum lies outside the trim range.
     - The drift with a zero-TC resistor depends on the core length, and a core near 0.5 to 1 um puts
       the optimum inside the reachable range. See ``doc/cgmbias.rst``.
   * - N3
     - The gain cannot stay within 3 dB over temperature.
     - The argument held the Early voltage fixed. The NMOS side sets the output resistance, whose
       intrinsic gain moves by 0.6 dB from -55 to 125 degC. The sizer keeps the PMOS side at least 1.25 times
       the NMOS side, and the schematic moves by 1.88 dB (row gain_variation in ``signoff run
       signoff/fcota.toml``).
   * - N4
     - The model card gives -1.47e-3/K for res_xhigh_po.
     - The card gives -1.47e-3 - 5e-7 * rs, which is -2.47e-3/K at rs = 2000 ohm.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The trim range was centred on the simulated TC of res_xhigh_po, which ngspice gets wrong. With
       the model-card TC the chosen mix drifts by about 30 %.
     - high
     - The range holds a res_xhigh_po share of 0 to 20 %, and the code chosen on the simulated TCs must also
       meet 10 % with the card's TC restored. That case is the project's own row ``bias_gm_spread_cardtc``
       (worst 7.94 % at ss in ``signoff run -j 8 signoff/fcota.toml`` with wire resistance).
     - row ``bias_gm_spread_cardtc`` of ``signoff/fcota.toml``, ``tests/test_cardtc.py``
   * - C2
     - No corner has slow devices, low resistors and the low supply, where headroom is smallest.
     - high
     - Corner ``ss_rlow_lv`` (ss, 1.62 V, low resistors and capacitors) is added to
       ``signoff/fcota.toml`` for every row. The SG13G2 corner (ss, 1.08 V, bcs) is in its kit file and
       waits for the SG13G2 configuration.
     - every row of ``signoff/fcota.toml``; ``empsize/kits/ihp-sg13g2.toml``
   * - C3
     - A 5 us supply ramp can start the core by itself, so the startup row does not prove the start-up
       circuit.
     - high
     - The startup bench also runs a 10 ms ramp and a release at steady supply from the zero-current
       state, and prints the lowest ratio. Without the injector the ratio falls to 3e-7 (the fault
       ``startup_disabled`` in ``signoff run signoff/fcota.toml``).
     - ``benches/startup.sp``, fault ``startup_disabled``
   * - C4
     - The trim fault cannot push the SKY130 spread past 10 %, because the whole trim range moves the
       drift by less than that.
     - medium
     - The fault is caught by an own check that reads the eight spreads of bias runs and fails
       unless the chosen code has the least spread.
     - ``python3 -m empsize.trim audit``, fault ``trim_takes_maximum``

Found while building cgmbias
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Two replicas of M1, one per gate step, differ by their own mismatch, which in a Monte Carlo run is
       larger than the 2 mV step. One sample read 72 % of spread (``signoff sim signoff/fcota.toml bias``
       with two replicas).
     - high
     - One replica, stepped up and then down in two sweeps.
     - ``benches/bias.sp``
   * - A2
     - The expression body of res_xhigh_po has unphysical solutions with negative resistance. A
       ``.dc temp`` sweep steps onto them at single points, with the string nodes tens of volts outside the
       supply, and the spread of such a run is meaningless.
     - high
     - Every sweep runs up and down, node voltages are written beside the current, and the post script
       takes a physical point at each temperature or fails the run.
     - ``tests/test_trim.py`` (sweeps with unphysical points)
   * - A3
     - A start-up run that ends in a wrong state with a current far above the operating point passed a
       bound that only asks for at least 95 %.
     - high
     - Each current is taken as the smaller of its ratio to the reference and the inverse.
     - ``benches/startup.sp``
   * - A4
     - A 5/0.5 core let 2 of 30 mismatch samples spread by more than 10 % (``signoff sim signoff/fcota.toml
       bias``, see ``doc/cgmbias.rst``).
     - high
     - A 10/1 core, four times the area, with the same drift.
     - row ``bias_gm_spread_mc``

Found while sizing fcota
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In the unity-gain buffer OUT drives INN, so the input device loads the output. A sizer that left it out
       predicted 17.1 MHz at tt where the loop bench gave 11.6 MHz for an input pair of L = 2 um
       (``tests/test_size.py``, the cross-check against the loop bench, before the fix).
     - medium
     - Half the gate-source and all the gate-drain capacitance of the input device are added to the load,
       and the tail ratio is rounded up.
     - ``tests/test_size.py`` (sizer against the loop bench)
   * - S2
     - With the NMOS input pair at VDD/2 = 0.81 V, slow devices at -55 degC leave the tail under 100 mV.
     - high
     - The sizer picks the input gm/ID so that the tail keeps 50 mV of VDS - VDSAT at every corner and
       temperature (110 mV worst).
     - ``empsize size`` (constraint table in ``doc/fcota.rst``)

Third reading: the whole-OTA layout
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The rule that put both the card-TC and the simulated optimum inside the trim range contradicts the
       card-TC row.
     - medium
     - The card-TC optimum must lie inside the range with a code to spare, and the simulated choice must meet
       10 % with both TC sets.
     - ``tests/test_placement.py`` (a card optimum just inside and just outside the spare codes, the simulated
       choice at the end of the range); ``empsize trim cgmbias --kit sky130A --bits 3`` in CI
   * - T2
     - A view header that names the command as typed differs between ``empsize emit`` and
       ``python3 -m empsize emit``.
     - low
     - Headers are written from the fixed program name ``python3 -m empsize`` and the parsed options.
     - ``[[rebuilt]]`` of the four views in ``signoff/fcota.toml``; ``tests/test_trim_command.py`` (both forms
       write the same bytes)
   * - T3
     - PCAS falls to 0.08 V at ss_rlow_lv and 125 degC, so the NMOS sink MC3 of the PCAS generator leaves
       saturation: -24 mV of VDS - VDSAT on the extracted layout (``python3 -m empsize.margins`` with the 0.42 um
       diode).
     - high
     - The PMOS diode MC4 of the generator is widened from 0.42 to 0.84 um, which lifts PCAS most where the
       overdrive is largest. MC3 now keeps 148 mV there, and the PMOS sources, whose room PCAS takes, 88 mV at
       ff_rhigh and -55 degC, on the netlist with wire resistance (``doc/fcota_margins.rst``).
     - ``python3 -m empsize.margins`` in CI on the extracted netlist (every current source, cascode and bias
       device at least 50 mV at ss_rlow_lv, 125 degC and ff_rhigh, -55 degC), ``tests/test_margins.py``
   * - T4
     - A centroid check that reads the generator's placement reads back the intent.
     - medium
     - ``python3 -m empsize.layout.check centroid`` extracts the gates from the GDS alone and groups them by gate
       and diffusion nets.
     - ``tests/test_centroid.py``: ABBA over BAAB passes; fingers exchanged on the built GDS with the netlist
       unchanged fail; one grid step off in x or y fails; an unreadable GDS fails. AABB over BBAA is a
       cross-coupled quad whose two centroids coincide, so the check passes it and the test holds that; AABB over
       AABB is the case that fails apart in x.

Fourth reading: verify, wire resistance in CI, SG13G2 and the SKY130 margins
----------------------------------------------------------------------------

One reader hunted faults in the revised plan and the work items drafted from it. F2 and F4 were resolved with the
repairs and F3 with the verify command; F1 and F5 belong to the SG13G2 sizing and the floorplan, and stay open until
those are built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - sg13_lv_nmos has a gm/gds of 22 to 36, so the NMOS half of the output holds the SG13G2 gain near 57 to
       60 dB at ss, 1.08 V and 125 degC with 2 um lengths.
     - high
     - open: the SG13G2 sizing decides the gain from its tables first
     - not built yet; ``signoff/pending`` (``fcota_sg13g2:spec:dc_gain`` and the other OTA rows)
   * - F2
     - With wire resistance every device terminal lands on a wire piece, so the margins check found none of the 19
       devices.
     - medium
     - Each piece ``NET__*`` is mapped to its net before matching; a piece whose prefix names no net fails.
     - ``tests/test_margins.py`` (rc pieces in either diffusion order, a piece of no net, the same match as the c
       netlist); ``python3 -m empsize.margins`` in CI on the rc netlist
   * - F3
     - ``empsize verify`` with a load other than 2 pF would pass ``cload`` to the bias benches, which signoff
       refuses.
     - medium
     - The load goes with ``--at cload=...`` only to the decks that use ``{cload}`` (loop, tempco, offset, noise),
       and the bias benches run in a second ``signoff sim`` call without it.
     - ``tests/test_verify.py`` (verify on the schematic at 4 pF: the load reaches the loop deck, the bias call has
       no ``--at``, and the unity-gain frequency falls to about half)
   * - F4
     - rc extraction with KLU did not obviously fit CI on two cores, and every ``.op`` went through gmin stepping.
     - medium
     - Every ``.op`` converges directly (P1), ngspice runs the rc netlists with KLU, and ``.ci/run`` was
       measured on two cores with each split of rc and c. rc on both cells ends within 60 minutes on two cores, so
       CI signs off on the rc netlists.
     - ``doc/ci_budget.rst``; ``signoff run signoff/fcota.toml`` in CI
   * - F5
     - 12000 um2 cannot be reached by moving the bias alone.
     - low
     - open: the floorplan work re-packs the bias rows as well
     - not built yet

Found in the repairs
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Every ``.op`` of the OTA benches needed about 380 Newton iterations of gmin stepping, and every trim code
       loaded the models again through ``alterparam`` and ``reset``. With a nodeset of the OTA nodes alone, the
       closed trim switches still stalled Newton at -55 degC on the schematic.
     - medium
     - ``benches/fcota_nodeset.spice`` holds every node that a device sets, the nodes of Rb included, and each OTA
       deck includes it (since replaced by the nodeset that the build writes, E2). The code is set on the trim
       sources by ``alter``. One loop run at tt went from 9.0 to 3.1 s.
     - ``tests/test_benches.py`` (no gmin or source stepping at tt, 27 degC and at ss, ss_rlow and ff at the
       temperature extremes; the code reaches the trim pins with no reload)
   * - P2
     - A few hundred ohms of wire sat in series with Rb: every node of the string ran out to a trunk right of the
       ring and back on a 0.26 um track, and every joint between units passed a via and a track. With wire
       resistance the bias current fell by 4 to 5 %, and metal brought its own TC into the bias.
     - medium
     - Nets that span rows climb on met3 risers between their straps; resistors in series are joined by a met1 bar.
       The wires now stand for about 1.4 % of the current.
     - ``python3 -m empsize.wires`` (``doc/cgmbias.rst``); ``tests/test_wires.py`` against Ohm's law; drc, lvs and
       lef in ``signoff run signoff/fcota.toml``
   * - P3
     - ngspice runs no ``.noise`` with KLU, so the noise row read nothing on a configuration that asks for KLU.
     - low
     - The noise deck selects Sparse itself.
     - row ``input_noise_1k`` in ``signoff run signoff/fcota.toml``
   * - P4
     - The stretch row offset_sigma missed and stood on no list, and the row ``empsize:pex_rc:fcota`` named a
       resistor count and a cause that were not true. signoff takes no pending row for an unmet stretch row: under
       its own key it finds nothing failing, and the lock refuses a new key of the project's.
     - low
     - The unmet stretch row stands on ``signoff/pending`` as a 'tool:' row, ``empsize:stretch:offset_sigma``, with
       its figure and both attempts. The rc row is gone, since CI signs off on the rc netlists.
     - ``signoff/pending``, printed by CI
   * - P5
     - ``doc/fcota.rst`` held figures of older design points (46.4 dB at 225 degC on the schematic, 128 mV of
       PMOS-side VDS - VDSAT), typed into the note rather than written by a command.
     - low
     - Every table of figures is written by the command that made its run (``python3 -m empsize.results``,
       ``empsize size --rst``, ``python3 -m empsize.margins --rst``, ``python3 -m empsize.wires --rst``), and
       names it in its first line.
     - ``tests/test_results.py``; ``doc/fcota_results.rst``, ``doc/fcota_sizing.rst``, ``doc/fcota_margins.rst``

Found with verify, the datasheet and the crossings
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The tempco decks keep the plots of every AC run. On the extracted fcota one run of ``benches/tempco.sp``
       grew to 3.6 GB, and ``empsize verify fcota --corners tt,ss,ff --mc 30`` runs it 93 times, five at a time
       on five cores. The long deck, with 37 temperatures, reached 11.6 GB and was stopped by the kernel, and so
       were 2 of the 30 tempco samples at tt in the first verify run (exit code -9).
     - medium
     - Both decks destroy their plots once the gain of a temperature point is read.
     - ``signoff run signoff/fcota.toml`` in CI (row ``gain_variation``, same figure before and after)
   * - V2
     - ``empsize verify`` printed nothing for tens of minutes. signoff writes into a pipe in blocks, and it runs
       Python with ``-I``, which ignores ``PYTHONUNBUFFERED``.
     - low
     - verify reads signoff through a pseudo-terminal, which keeps its output line-buffered.
     - ``tests/test_verify.py`` (a stand-in run with ``-I`` waits, up to a count, until its first line is shown)
   * - V3
     - A run with a load reports its places as ``tt cload=2p temp=27``, which the tables command took for a
       statistic without a corner.
     - low
     - Settings other than the supply stay in the name of the corner, and a temperature or supply that is no
       number fails.
     - ``tests/test_results.py``
   * - V4
     - The prediction check of verify wrote its ``.op`` under the current folder, while signoff's runs go under
       the project root.
     - low
     - Both go under the project root.
     - ``tests/test_verify.py`` (verify at 4 pF on the schematic)
   * - V5
     - Two extractions of the same GDS name the wire pieces of ``fcota`` differently (``tail__label3xt3`` against
       ``xt7``). The offset of a sample moved in the seventh digit, and the long offset deck at ff reported the
       bias leaving the supply in its sweep of the input common mode in one run and not in the next.
     - low
     - none: the extraction is signoff's, and no row moved by more than its last printed digit. The long offset
       deck is characterisation and gates nothing.
     - named here and in the closing note of the verify work
   * - V6
     - On the schematic the bias bench finds no physical point at tt (the res_xhigh_po string reaches its
       unphysical root), so ``empsize verify --schematic`` reports the bias rows as not measured.
     - low
     - The bias bench starts every node of the cell from the design's own operating point
       (``build/cgmbias/cgmbias_nodeset.spice``, E1), and sets node damping.
     - ``signoff sim -j 3 signoff/fcota.toml bias --schematic``: every corner and all 30 samples give a value
   * - V7
     - ``empsize verify fcota --corners tt,ss,ff --mc 30 --seed 7`` draws the bias samples at ss and ff too. At ff,
       5 of 30 samples end in an ngspice error on the res_xhigh_po string ("out of range for ^") during the
       temperature sweeps, so ``bias_gm_spread_mc`` reads "not measured" and the command exits with 1. The bias
       bench has no node damping, unlike the OTA benches.
     - medium
     - The nodeset of the cell and node damping (E1), and a point that neither sweep holds is solved again from
       its physical neighbour.
     - ``signoff sim -j 3 --samples 30 --seed 7 signoff/fcota.toml bias --corner ff`` on the extracted
       netlists: all 30 samples give a value (worst 6.22 %), none needed a re-solve
   * - V8
     - The rc extraction of cgmbias is not repeatable either: two CI runs of the same GDS attach the wire pieces of
       PCAS, PBIAS and NBIAS differently. With one of them the 10 ms supply ramp of the startup bench at
       ss_rlow_lv and -55 degC ends on the unphysical root of the res_xhigh_po string (442 uA against 5.2 uA at
       the operating point, start ratio 0.0117), and the row startup fails; three other runs of the same design
       passed it.
     - high
     - The slow ramp of the startup bench reads RS and RX at its end. Outside the supply it runs again with steps
       ten times as fine, and if the string is still outside, the ramp counts as not started, which fails the
       row. The extraction that gave the failing state could not be made again, so the second ramp has not been
       seen on it. With the fault ``startup_disabled`` the slow ramp at ff and -55 degC ends outside the supply
       both times. A first version stopped the run with an error there, and the fault was then caught by an error
       rather than by the row, which signoff rightly counts as not caught.
     - ``tests/test_benches.py`` (an end taken as outside runs again, and twice outside counts as not
       started); the fault ``startup_disabled`` and the row ``startup`` in ``signoff run signoff/fcota.toml``
   * - R2
     - The unmet stretch row offset_sigma stood on ``signoff/pending`` as a 'tool:' row, while signoff is not at
       fault. The locked list now holds ``empsize:stretch:*``.
     - low
     - The row is ``empsize:stretch:offset_sigma`` without 'tool:', with its figure and run.
     - ``signoff lock`` and ``signoff run signoff/fcota.toml`` in CI

Found in the fifth review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ``signoff sim -j 4 --samples 30 --seed 583914 signoff/fcota.toml bias`` on the extracted netlists ended
       with ``bias_gm_spread_mc`` not measured. In sample 8, code 4 with the +1 mV step, both temperature sweeps
       landed on the unphysical root of the resistor string at -35 degC (RS near -1.0 V, RX near 4.8 V, 531 uA
       through the replica), so the post script failed, as it must. The bench started only the four outputs of the
       cell, and every sweep's first ``.op`` went through gmin stepping.
     - high
     - The build writes ``build/cgmbias/cgmbias_nodeset.spice`` from the cell's own operating points (midway
       between tt at 27 degC and ss at -55 degC), and the bias bench includes it. A temperature that neither sweep holds is solved again by the
       post script, as a DC sweep of temperature in 0.5 degC steps from its nearest physical neighbour, whose
       current must come back within 0.1 %. The run still fails where no physical point is found.
     - ``tests/test_trim.py`` (a pair unphysical at one shared temperature, at every temperature, a re-solve
       that misses its start or stays unphysical, sweeps that disagree, and a re-solve on the bench itself);
       the draw again, every sample with a value, worst 8.67 % (``doc/cgmbias_draw.rst``)
   * - E2
     - The fault runs took more time than the rows, 858 s of the run on 8 cores, because a patched design started
       from ``benches/fcota_nodeset.spice``, whose voltages were typed for the committed point, and its ``.op``
       fell back on gmin stepping.
     - medium
     - ``empsize emit`` writes the nodeset of each cell from its own operating points (E1, ``empsize.nodeset``),
       and fails where a node of them lies outside the supply. A patched design starts from its own point. From
       the point at ss and -55 degC alone, one CI run lost the fault ``mirror_ratio_up``: the first Newton
       iteration of its loop run at tt and 125 degC overflowed the resistor model, which voids the run. The
       midpoint with the point at tt and 27 degC solves that deck and the committed loop bench directly.
     - ``tests/test_nodeset.py``, ``tests/test_benches.py``; the spec and fault seconds before and after in
       ``doc/ci_budget.rst``; the fault ``startup_disabled`` in CI, whose bench starts from 0 V and takes no
       nodeset of the cell
   * - E3
     - ``empsize/tables.py`` wrote the results tables of the documents, while "tables" elsewhere means the
       transistor tables.
     - low
     - The module is ``empsize/results.py`` (``python3 -m empsize.results``), and the first line of every
       document that it wrote names it.
     - ``tests/test_results.py``

Found while holding the sizer to the loop bench
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The emitted schematic gave no drain or source areas, so the SKY130 models took zero junction capacitance,
       while the sizer counted 0.5 fF per um of the whole width.
     - medium
     - The schematic carries ad, as, pd and ps from the finger count and a 0.29 um diffusion, and the sizer counts
       the same diffusions. LVS drops these properties.
     - ``tests/test_sizecheck.py``; ``signoff run signoff/fcota.toml`` (LVS) in CI
   * - G2
     - The sizer's worst unity-gain frequency lay about 10 % above the loop bench. It left out the gate-bulk
       capacitance of the input device, the tail current lost at the tail's lower VDS, and the body effect of the
       cascodes, and took cgs and cgd where a node sees css and cdd.
     - medium
     - Each term is in the sizer, the tables hold css and cdd, and the input pair is sized again while the full
       figures fall short of the target.
     - ``python3 -m empsize.sizecheck`` (``doc/fcota.rst``, Sizer against the loop bench);
       ``tests/test_sizecheck.py`` with its listed misses
   * - G3
     - Lookups between grid points missed gds by 5 to 21 %.
     - medium
     - Cubics in L within a model bin and in VDS for gds, and a grid with VDS nodes at the bend into saturation
       and nine temperatures.
     - ``python3 -m empsize.lutcheck`` (``doc/lut.rst``); ``tests/test_lutcheck.py`` with its listed misses

Found while bringing cgmbias to SG13G2
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - On SG13G2 the resistor corners move ``rhigh`` by about 24 % and ``rppd`` by about 10 %, so with a range
       from code 0 the codes moved Rb at 27 degC by up to 9.5 % at the wcs and bcs corners, against 1 %. A first
       draft limited the rule to tt on SG13G2, which would have eased a check of ours.
     - medium
     - The rule holds at every corner. The placement keeps whole ``rhigh`` units out of the trim where no range
       from zero holds Rb and takes the least move of Rb, 5.21 % on the committed string. The miss stands on
       ``signoff/pending`` as out of reach with its analysis and three attempts, and the trim command fails on a
       miss that the list does not hold and on a row with nothing under it.
     - ``tests/test_placement.py`` (Rb just past 1 % in both orders, hand calculation, units outside the trim,
       out of reach), ``tests/test_cgmbias_sg13g2.py`` (listed, unlisted, stale and garbled rows);
       ``empsize trim cgmbias --kit ihp-sg13g2 --bits 3`` in CI
   * - H2
     - The trim predicted a code's gm with both materials at their typical shares of Rb at every corner. On
       SG13G2 that missed the core by up to 0.93 points and the best code by one at ff, ss_rlow and ss_rlow_lv,
       and the string it had placed broke the code to spare at ss and ff once the prediction was corrected.
     - medium
     - Each part of the string keeps its own 27 degC value at the corner (``Corner.scale``), in the trim and in
       the study, and the string was placed again. The prediction now meets the core within 0.08 points on
       SG13G2 and 0.01 on SKY130, where the placement still reproduces the committed string.
     - ``tests/test_placement.py`` (weights of the parts); ``python3 -m empsize.study constant-gm`` on both kits
       (``doc/constant_gm_study.rst``)
   * - H3
     - The bias and startup decks named the SKY130 replica, the startup deck's reference ``.op`` started from
       SKY130 levels (PBIAS 1.25 V below VDD, outside a 1.08 V supply), and its least reference current was the
       SKY130 replica's.
     - medium
     - Each kit has its own short deck with its replica (M1's size), supply, least current and nodeset, and
       includes the shared body in ``benches/common/``. The project's assembler reads the body in as signoff does.
     - ``tests/test_spice.py`` (body read in, missing and looping parts fail); ``signoff run
       signoff/fcota_sg13g2.toml`` in CI, with ``startup_disabled`` caught on the SG13G2 schematic
   * - H4
     - The constant-gm extraction swept VGS to 1.8 V and read SKY130 probes, so it stopped on SG13G2.
     - low
     - The sweeps come from the kit's ``[constgm]`` section, and an entry past the kit's highest supply fails
       before ngspice runs.
     - ``tests/test_constgm_sg13g2.py`` (extraction against a second simulation, bad kit entries)
   * - H5
     - The SG13G2 cascode generator holds its own devices 102 mV above VDSAT, but its levels move against the OTA's
       cascodes over the corners and temperature: VDD - PCAS runs from 0.590 to 0.775 V and NCAS from 0.404 to
       0.762 V, while the gate-source voltages of the OTA's cascodes fall when hot. No PMOS cascode size keeps
       50 mV at every point (best 38 mV), and no NMOS cascode and mirror keep 0 mV.
     - high
     - open: a trial generator sized for the OTA (``doc/fcota_sg13g2_sizing.rst``) brought the PMOS side to 59 mV
       but left the NMOS side under 50 mV and the worst DC gain at 44 to 46 dB, so the SG13G2 OTA needs another
       output stage. With ideal bias, a boosted NMOS output cascode gives 68.9 dB at ss, 1.08 V and 125 degC
       (``doc/fcota_sg13g2_remedies.rst``), not yet with the bias cell
     - ``tests/test_size_sg13g2.py`` (listed miss); ``doc/fcota_sg13g2_sizing.rst``; ``README.md`` (Python, the
       sizer's line); ``signoff/pending`` (the OTA rows of ``fcota_sg13g2``)
   * - H6
     - The boosted folded cascode of the remedies study, carried onto the SG13G2 bias cell (B1, B3 and B5 of the
       sixth reading), holds gain, UGF, phase margin and supply at every corner and temperature (least
       61.4 dB, 17.0 MHz and 61.2 deg, at most 127.3 uA), but its DC gain moves by 10.3 to 11.8 dB from -55 to
       125 degC at tt over the codes, against 3 dB (B2). The constant-gm cell raises its current about 2.2 times
       over that range to hold gm, and the cascoded output resistance falls with it. With fixed currents the same
       OTA moves 4.3 dB. No PCAS level keeps 50 mV on both the PMOS sources and cascodes at every point.
     - high
     - open: the SG13G2 OTA needs a bias that holds its current over temperature, or a gain that does not rest on
       a cascoded output resistance, before a design point is adopted. The study's sizes are committed as
       ``designs/ihp-sg13g2/fcota.toml`` so that every row is measured on the schematic, and the sizer writes no
       design point (it stops at the PMOS cascode compliance, and on a copy at 30 mV at the gain drift)
     - ``doc/fcota_sg13g2_remedies.rst`` (With the bias cell, and the commands of each table); the sizer's
       prediction of 11.63 dB at code 7 in ``doc/fcota_sg13g2_sizing.rst`` (Sizing with the booster)
   * - H7
     - With the gain variation and the compliance of both cascode sides listed as misses, the sizer still finds no
       SG13G2 design. The 4 and 2 um PMOS cascodes, which keep the most margin (38 and 36 mV), leave the folding
       pole at 1.34 times the unity-gain frequency or less, against 2.5. With the 0.5 um cascode the worst DC gain
       is at most 60.7 dB against the 63 dB target. The committed study sizes give 60.06 dB on the schematic.
       Neither the PMOS margin, the gain margin nor the folding pole can be bought without another.
     - high
     - open: as H6. The PMOS source and NMOS mirror margins stand on ``signoff/pending`` as
       ``empsize:size:fcota``, which they had not before, and the gain target was not lowered
     - ``doc/fcota_sg13g2_sizing.rst`` (Listed misses); ``tests/test_size_misses.py``; the listed miss of
       ``tests/test_size_sg13g2.py``

Sixth reading: the SG13G2 OTA with a boosted output cascode
------------------------------------------------------------

One reader took the requirements and the plan after the SG13G2 gain-remedies study and hunted faults in the
boosted SG13G2 OTA across the bias cell, benches, faults and budgets. The five findings were accepted. The ids
B1 to B5 are those of that reading; the cgmbias findings once named B1 to B4 are now A1 to A4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At ``ss_rlow_lv``, 1.08 V and 125 degC the bias cell's PCAS left the PMOS cascode 0.186 V against a vdss of
       0.154 V, because the ideal-bias study held the folding node at VDD - 0.25 V.
     - high
     - open: the OTA takes the cell's own PCAS. The PMOS cascodes keep 50 mV and the PMOS sources 38 mV at the
       worst point. A wide-swing PCAS generator kept 45 and 47 mV, so it was not taken. No fixed PCAS serves
       every point, because the window of VDD - PCAS is 75 to 95 mV wide at 1.08 V and 125 degC and moves with
       the corner. In the study deck, PMOS sources of 60/0.5 um on a diode of their own keep 52 mV on both at
       every point, for 27.8 uA more and 0.6 dB less gain (60.8 dB). That depends on a trimmed diode ratio and
       has no mismatch run yet, so the product cell does not take it.
     - ``doc/fcota_sg13g2_remedies.rst`` (With the bias cell, PCAS, and PMOS headroom remedies); the sizer's
       stop at the PMOS cascode compliance (``doc/fcota_sg13g2_sizing.rst``, ``tests/test_size_sg13g2.py`` as a
       listed miss)
   * - B2
     - The gain variation at tt was at risk once the PMOS side sets the gain, and the study's note gave
       ss_rlow_lv 125 degC both as equal to ss 125 degC and among points at 72.2 to 76.7 dB.
     - high
     - measured before adoption: 10.33 dB (code 0) to 11.78 dB (code 7) on the schematic against 3 dB (H6). The
       sizer predicts the drift and stops on ``gain_var_db`` (11.63 dB on a copy of the spec at 30 mV of compliance,
       since the committed spec stops first at B1). The study's summary was run
       again and its note corrected (ss_rlow_lv 125 degC gives the ss 125 degC figures).
     - row ``gain_variation`` on ``signoff/pending``; ``tests/test_size_booster.py`` (the drift target just past
       and just inside the prediction); ``doc/fcota_sg13g2_remedies.rst``
   * - B3
     - The study's fixed currents hid the bias's 4.4 times current range (3.18 uA at ss, -55 degC to 14.0 uA at
       ff, 125 degC), which moves the UGF cold and the supply hot.
     - medium
     - The product cell takes every current from cgmbias, and the sizer scales every current, UGF and supply
       figure from the cell's core current at each corner, temperature and code.
     - rows ``ugf`` (13.54 MHz at ss, -55 degC) and ``supply_current`` (130.3 uA at ff, 125 degC) on the
       schematic in ``signoff/fcota_sg13g2.toml``; ``tests/test_size_booster.py``
   * - B4
     - A settling band of 0.1 % of a 10 mV step is 10 uV, finer than what the default reltol accepts at 0.6 V.
     - medium
     - The step deck sets ``reltol=1e-6`` and ``vntol=1e-9``, runs every code, and its figure was compared with the
       settling of a single-pole stand-in, ln(1000)/(2 pi f).
     - ``tests/test_step.py`` (ln(1000)/(2 pi f) within 1 %, a two-pole stand-in's overshoot); rows
       ``settling_time`` and ``overshoot``
   * - B5
     - A diode-side cascode that tracks the mirror VGS leaves it about 0 V against a vdss of 0.155 V at ss,
       125 degC.
     - high
     - No diode-side cascode, and the booster at the mirror's current density and length, so both mirror drains
       sit at the mirror VGS. The systematic offset is -0.393 to +0.040 mV over the corners.
     - ``tests/test_fcota_sg13g2.py`` (no MCN1, MN1 the diode); ``tests/test_size_booster.py`` (the booster at
       the mirror's L and density); ``doc/fcota_sg13g2.rst``

Found in the sixth review
-------------------------

A review of what landed ran CI in a fresh clone, ``empsize verify`` as typed, mismatch draws of the bias row,
random table points and sizer specs that the project had not seen.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The fixed seed of ``bias_gm_spread_mc`` gave 6.17 % (sample 14) on one commit and 8.30 % (sample 21) on a
       later one, with the cell and its layout unchanged. The SKY130 and SG13G2 bias and startup decks had moved
       the replica ahead of the cell, and ngspice hands out the draws of a seed in instance order, so every device
       of the cell took another draw. The start of the bench was not the cause. One sample run again from four
       starts agrees within 0.007 %, and a tenth of the tolerance moves it by 0.00002 %.
     - medium
     - The cell is the first instance of every bench deck (``empsize.spice.cell_first``), and the replicas follow
       it. The default seed gives 6.17164 % at sample 14 again, and seed 583914 gives 8.66839 %, as before the
       replica moved. The re-solve of the post script kept only the lines ahead of ``.control`` and so lost the
       replica once it followed the body; it now drops the control section alone.
     - ``tests/test_benches.py`` (the order of every deck, and the rule in both orders);
       ``tests/test_bias_draw.py`` (two starts of one sample within 0.1 %, and the replica ahead moving the cell);
       ``tests/test_trim.py`` (re-solve on the bench); the sample runs in ``doc/cgmbias.rst``
   * - K2
     - With a heavier load, ``empsize size`` sized again three times, printed the same design each time, and
       stopped a fraction of a percent under its own unity-gain target. The tail is a whole number of copies of
       M1, and each raise of the target stayed inside one copy.
     - low
     - A pass that comes back to an input gm/ID and L that fell short takes the next tail copy. The loop stops with
       one line that names the shortfall and what would help when a pass changes nothing, the supply current is
       past its bound or the passes run out.
     - ``tests/test_size_progress.py`` (3.4 pF sized with nine copies, targets just under and over what eight
       give, a loop that changes nothing stops after one repeat, the current bound on both sides)
   * - K3
     - ``empsize lut --temps -55,27,125`` tables answered at any temperature between the built ones, and missed
       2 % by up to 14.8 % in gm and 50.7 % in gds there.
     - medium
     - A table on a coarser temperature axis than the kit's default answers only at its built temperatures and
       refuses others with one line that names them. The sizer checks the temperatures of its spec against every
       table before its first run.
     - ``tests/test_gmid.py``, ``tests/test_lutcheck.py`` and ``tests/test_new_user.py``;
       ``python3 -m empsize.lutcheck --between`` in ``doc/lut.rst``
   * - K4
     - ``doc/datasheet_fcota.rst`` showed 6.17 % for the bias mismatch row while CI on the same design reported
       8.30 %. Nothing stopped a generator from tabulating a run of an older design or bench.
     - medium
     - ``python3 -m empsize.stamp`` records the commit and a SHA-256 of every input of a finished run (views,
       decks with what they include, the post script's module, configuration, limits and designs). The datasheet
       and results generators refuse a run without a stamp or with one that differs from the working tree, and
       name each run's commit. The datasheet and the tables of runs were generated again from runs of the head
       commit.
     - ``tests/test_stamp.py``, ``tests/test_datasheet.py`` and ``tests/test_results.py`` (one byte changed in
       each kind of input, a missing or garbled stamp)

Found by a new user
-------------------

The commands and the package were tried as a new user would try them, from the README alone. Every case below
now fails on one line with status 2 and writes nothing, and each has its test in ``tests/test_new_user.py`` unless
named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``empsize size`` with a transistor table missing reported a design limit ("tail headroom"), because the
       lookup error was taken for a choice that does not fit.
     - medium
     - Every table that the corners of the spec need is read before the first run, and a missing one is named with
       the command that builds it.
     - a missing folder of tables, and one missing corner
   * - U2
     - ``load_pf = 0`` ended in a traceback, and a negative load failed on the folding-pole ratio.
     - low
     - The spec file is refused unless the load is above 0 pF.
     - 0, -2 and a load just above 0
   * - U3
     - ``--out`` to a folder that cannot be written ended in a traceback, for ``trim`` and ``size`` only after the
       whole run.
     - low
     - Every command makes a file in its output folders (or their nearest existing parent) before it runs, since
       permission bits say nothing for root.
     - ``size``, ``trim``, ``emit`` and ``lut`` into sysfs and under a file
   * - U4
     - ``emit`` left a new netlist beside an old or missing LEF when the GDS could not be written.
     - low
     - The views are written to temporary names and renamed when all are written.
     - a folder where the GDS goes, and a LEF writer that fails
   * - U5
     - ``empsize trim cgmbias --bits 4`` placed a 4-bit range for a cell with three trim pins.
     - low
     - The bits must equal the trim pins of the cell.
     - 2 and 4 bits
   * - U6
     - ``python3 -m empsize.gmid plot`` rewrote the committed figures of one kit before it stopped on a missing
       table of the other.
     - low
     - Every table is read before a figure is written.
     - an existing figure stays as it was
   * - U7
     - ``python3 -m empsize.layout.check guard build/fcota/fcota.gds`` looked for a cell ``cgmbias``, which the
       fcota GDS holds under another name.
     - low
     - Both layout checks take the top cell of the GDS unless ``--cell`` names one.
     - ``tests/test_guard.py`` (the built fcota without ``--cell``, two top cells), ``tests/test_centroid.py``
   * - U8
     - ``empsize --help`` and ``empsize size --help`` explained no option.
     - low
     - Every option of every command has its help, and the top help shows the commands as typed.
     - every option of the parser has a help text
   * - U9
     - ``blocks/fcota.py`` and ``size.py`` imported each other, and so did ``trim.py`` and ``placement.py``, so a
       second OTA could not be added beside fcota without editing the sizer.
     - low
     - The fcota module holds its topology and its sizing rules, ``sizing.py`` the lookups and rules that any block
       shares, ``size.py`` the command, and ``spread.py`` the gm spread and the choice of the code. The blocks are
       found by name in ``empsize.blocks``.
     - ``tests/test_structure.py`` (no cycle in the import graph, inside functions too)

Found while preparing the SKY130 margins
----------------------------------------

The groundwork of the SKY130 margins work (offset, bias mismatch, speed and floorplan) measured the committed
design before any change.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The NMOS mirror (4.44/0.5 um) carries 85 % of the offset variance: 2.30 of 2.50 mV from the Pelgrom
       coefficients read from the kit's mismatch models, against 0.58 mV for the input pair and 0.78 mV for the
       PMOS sources. The 30-sample split on the schematic gives 2.42 of 2.79 mV, about 10 % over the calculation.
     - medium
     - open: the sizer now takes an ``offset_mv`` target and scales the mirror's W and L together until the budget
       meets it. On a copy of ``specs/fcota.toml`` with ``offset_mv = 1.8`` added to ``[targets]``, ``python3 -m
       empsize size fcota --kit sky130A`` on the tables of ``make lut`` (commit 3b7371c) grew the mirror to
       5.025/0.71 um (1.76 mV) and stopped on the PMOS-side over NMOS-side output resistance, 1.02 against its 1.25
       target, so the resized OTA needs a longer PMOS side as well
     - ``doc/fcota.rst`` (Offset budget); ``tests/test_pelgrom.py``; ``tests/test_size_offset.py``
   * - M2
     - The committed layout is 127.48 by 130.875 um (16684 um2), and 35.2 % of it lies outside the outlines of the
       bias cell and the OTA ring. The input pair rows are 71 % empty, and the bias PMOS rows hold devices along
       38.8 and 41.2 of their 104.5 um.
     - medium
     - open: the floorplan is redrawn in the margins work. The figures come from the GDS by
       ``python3 -m empsize.layout.picture build/fcota/fcota.gds --floorplan``
     - ``doc/fcota.rst`` (Floorplan); ``tests/test_layout_picture.py``
   * - M3
     - The bias mismatch row has three shares of like size: the core M1/M2 (46 % of the variance of the spread),
       the PMOS mirror M3/M4 (40 %) and the bench's own replica (13 %). The cascode generator adds nothing. Scaling
       W and L together does not keep the nominal drift, because a larger core raises it while the trim already
       sits at code 7. On the schematic, the fixed seed's worst of 30 falls from 7.53 % to 5.77 % with the least-area
       choice of the linear budget (core x1.5, mirror x3), and to 4.96 % with core x2 and mirror x4.
     - medium
     - open: the sizes are chosen with the margins redraw, and the replica of the bias bench must follow M1; the
       extracted cell, the start-up bench and the card-TC row were not run at the larger sizes
     - ``doc/cgmbias.rst`` (Mismatch budget); ``tests/test_biasbudget.py``
