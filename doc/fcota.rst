fcota: folded-cascode OTA on SKY130
===================================

Design
------

fcota is the single-ended folded cascode of the wide-temperature thesis (Wide-Temperature Range CMOS Interface
Circuits for Capacitive MEMS Sensors, Section 2.3, Figure 2.6). An NMOS input pair M1/M2 with the tail MT feeds
the folding nodes FN and FP, which the PMOS sources MP1/MP2 pull up. The PMOS cascodes MCP1/MCP2 carry the
difference to a low-voltage NMOS cascode mirror (cascodes MCN1/MCN2, mirror MN1/MN2 with its gates on the drain
X of MCN1). All gates come from the bias cell ``cgmbias``, which is an instance (BIAS) inside fcota
(``doc/cgmbias.rst``).

Every current of the OTA is a mirror copy of the bias core current, about 4.96 uA at tt and 27 degC. The tail is
four copies of the core device M1 (same finger, same L) and each PMOS source four copies of the bias mirror
device M3, so the branch currents track the constant-gm current over corners and temperature.

The input pair works in weak inversion. Its gm is then close to ID/(n UT), and because the constant-gm current
rises with temperature about as fast as UT, the input gm stays nearly flat from -55 to 125 degC. The input common
mode of the unity-gain buffer is VDD/2, which at 1.62 V and -55 degC leaves the tail little room, so the sizer
chooses the input gm/ID for the tail's headroom at the slow and cold corners.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V
   * - INP, INN
     - input
     - differential input, common mode at VDD/2
   * - OUT
     - output
     - single-ended output, 2 pF load
   * - TRIM0, TRIM1, TRIM2
     - input
     - trim code of the bias, tied to VDD or VSS

Sizing
------

The design point ``designs/sky130A/fcota.toml`` is written by ``python3 -m empsize size fcota --kit sky130A
--spec specs/fcota.toml`` (``make size``) from the tables of ``make lut`` (``doc/lut.rst``). It is committed, and
CI builds every view from it without sizing again. The specification file holds the supply, the load, the input
common mode, the corners and our targets, which carry a margin over the limits of the specification.

The sizer takes the bias levels and the core current of cgmbias from one ngspice operating point per corner and
temperature (code 7), and then works role by role:

- Input pair: for each gm/ID from 26 down and each L from the longest, the current that meets the unity-gain
  target at the weakest corner and temperature, with the gate load of the input device (cgg - cgs/2, since OUT
  drives INN in the buffer and the tail follows half its swing) added to the 2 pF load. The first choice that fits
  in 200 um and leaves the tail at least 50 mV of VDS - VDSAT at every point is kept. When the figures below,
  with every capacitance and the folding pole, fall short of the target, the pass is repeated with a target raised
  by the shortfall (at most four passes). A pass that comes back to an input gm/ID and L that fell short takes at
  least the next whole copy of M1 in the tail; where that copy no longer fits in 200 um, the next L or a lower
  gm/ID is taken, so every pass changes the design. The loop stops with one line that names the shortfall and
  what would help when the supply current at tt and 27 degC is past its bound or a pass sized the same design as
  the one before.
  ``tests/test_size_progress.py`` holds a 3.4 pF load (``tests/cases/size/fcota_3p4pf_14mhz.toml``) on the small
  tables: eight copies give 13.88 MHz against 14 MHz, and the sizer now takes the ninth (15.39 MHz) where it
  used to size eight copies four times and stop.
- Tail and PMOS sources: whole copies of the bias devices M1 and M3, rounded up.
- PMOS cascode: the shortest L, and the gm/ID with the largest worst-case VDS - VDSAT of the source and the
  cascode, with the cascode gate on PCAS.
- NMOS mirror and cascode: one L for both, with the gate of the cascode on NCAS. Among the choices that keep the
  PMOS side of the output resistance at least 1.25 times the NMOS side at tt and 27 degC, so that the NMOS side sets
  the output resistance, the one with the most worst-case gain.

With ``booster = true`` in ``[choices]`` the NMOS side is a gain-boosted output cascode without a cascode on
the diode side, and ``gain_var_db`` in ``[targets]`` bounds the DC gain variation at tt. Both are described in
``doc/fcota_sg13g2_sizing.rst`` (Sizing with the booster). The SKY130 specification uses neither.
A ``[misses]`` table may list the gain variation or the compliance of a cascode side as a miss that stands on
``signoff/pending`` (``doc/fcota_sg13g2_sizing.rst``, Listed misses). The SKY130 specification lists none.

An optional ``offset_mv`` in ``[targets]`` bounds the input-referred offset sigma (mV) of the Offset budget below.
After the NMOS side is chosen in each pass, the sizer predicts gm and ID of every device and computes the budget
from the kit's Pelgrom table (``empsize/kits/pelgrom``). While the total exceeds the target, W and L of the NMOS
mirror are scaled together in steps of 1 %, so that its W/L stays the same within the grid, up to 4 times the area
that the NMOS side chose. With the booster, the booster is sized again at each step, so that it keeps the mirror's
L and current density. The gain, unity-gain frequency, folding pole and margins are then computed again with the
larger mirror, and the check "input offset sigma from the Pelgrom table (mV)" joins the others. When no mirror
meets the target, or a larger one leaves the transistor tables, the command stops with one line that names the
pair with the largest share. The sizer does not resize the input pair or the PMOS sources for offset. A kit without
a Pelgrom table is refused before any run. The budget of each pair is printed after the constraints. The committed
specifications set no ``offset_mv``, and ``tests/test_size_offset.py`` uses copies of the small-table test
specifications that do (``tests/cases/size/fcota_offset.toml`` and ``fcota_sg13g2_booster_offset.toml``).

A constraint that no choice meets ends the command with one line naming it and status 2.

The figures that the sizer checks are computed at every corner and temperature of the specification:

- Currents: the tail carries the core current of M1 times its width ratio, and each PMOS source the current of M3
  times its ratio, each scaled by the table's ID at the copy's own VDS over ID at the diode's VDS. The tail runs
  at a lower VDS than M1, which alone takes about 4 % off the tail current at tt.
- DC gain: gm of the input device times the parallel output resistances, each (gm + gmbs) ro of the cascode on top
  of the resistance below it. The body effect of both cascodes adds about a quarter to their gain.
- Unity-gain frequency: gm of the input device over the output capacitance (the load, the drain self-capacitance
  cdd of both cascodes, the gate load of the input device and the drain junctions at OUT), reduced by the folding
  pole's share of the loop gain's magnitude at the crossing.
- Folding pole: gm + gmbs + gds of the PMOS cascode over the capacitance of FP (the cascode's source
  self-capacitance css, the cdd of the source and of the input device, and the junctions of the input device's
  and the source's drains and the cascode's source). A node takes the self-capacitance of each terminal on it,
  because the other terminals of these devices stay still.
- Supply current: twice the source current plus the supply current of cgmbias.

The tables leave out the junctions, so the sizer adds 0.5 fF per um of diffusion width (``junction_ff_per_um``),
with the drain and source diffusions of a row of fingers counted as the schematic counts them
(``empsize/netlist.py``: (nf + 1)/2 drains and (nf + 2)/2 sources, rounded down, each 0.29 um long). The emitted
schematic carries these areas and perimeters (ad, as, pd, ps), so that its benches see junctions before layout.
Without them the SKY130 device models take zero areas, and the schematic had no junction capacitance at all.

Design point
------------

The tables below are written by ``python3 -m empsize size fcota --kit sky130A --spec specs/fcota.toml --rst
doc/fcota_sizing.rst`` from the tables of the first default grid (tt, ss and ff) with the linear lookup, which
reproduce the committed design point.

Note that the committed point is no longer what ``make size`` writes. With the lookup between grid points of
``doc/lut.rst``, its finer grid and the figures of the next section, the same command gives a tail of 50/1 um
(five copies of M1), an input pair of 166.86/0.5 um (18 fingers), PMOS sources of 100/2 um, PMOS cascodes of
32.8/0.5 um, NMOS cascodes of 16.45/0.5 um and an NMOS mirror of 3.54/0.5 um (``python3 -m empsize size fcota
--kit sky130A --spec specs/fcota.toml --out /tmp/new_fcota.toml`` on the tables of ``make lut``). The fifth copy
of M1 comes from the unity-gain frequency: the committed point reaches 12.92 MHz at its worst corner (ff_rhigh,
125 degC) on the loop bench of its schematic (``signoff sim signoff/fcota.toml loop --schematic``), under the
sizer's own target of 14 MHz, and the sizer now predicts that figure within 5 %. The committed
point stays until it is signed off again with the margins of the SKY130 margins work; the layout, the views and
every figure of this note belong to it. ID, gm/ID and gm are the sizer's predictions at tt and 27 degC. The devices of the bias are those of
``doc/cgmbias.rst``. ``tests/test_size.py`` holds the predicted gain and unity-gain frequency against the loop bench
on the design of the small tables, and the folding pole against a hand calculation from the table's capacitances.

.. include:: fcota_sizing.rst

Prediction check
----------------

``python3 -m empsize predict fcota --kit sky130A`` (also printed by ``empsize size``) runs an ``.op`` of the
emitted schematic in the unity-gain buffer at tt, 27 degC and code 7, reads ID and gm of every predicted device by
its schematic name, and lists each one that misses by more than 20 % (the last table above). A device without an
operating-point value fails the command. The two misses are diodes of the cascode generator, 0.42 and 0.84 um wide.
The tables are drawn at 5 um per finger, so they miss the narrow-width effects of these devices. Every device of
the OTA lies within 20 %.

Sizer against the loop bench
----------------------------

``python3 -m empsize.sizecheck`` sizes a specification, emits the schematic and runs two decks at tt and 27 degC
and at the worst point of each figure by the sizer's own figures. The first is the loop bench of signoff
(``benches/loop.sp``) at the specification's trim code and load, which gives the DC gain, the unity-gain frequency
and the supply current. The second drives an AC current into FP with OUT and both inputs held at the common mode.
The current that reaches OUT, over its value at 1 kHz, is H = (1 + jf/fz)/(1 + jf/fp), with the pole of FP and a
zero from the feedforward through the cascode's capacitances. The zero lifts the 3 dB point about 7 % above the
pole, so the deck takes the pole from H at the 3 dB point, fp = f Im(H)/(Re(H) - 1). The gain is compared as a
ratio, so 5 % is 0.42 dB. A figure that misses by more than 5 % is listed and the command returns 1. It returns 2
when a run fails or prints no figure.

``tests/test_sizecheck.py`` runs the committed specification and two of our own
(``tests/cases/size/fcota_5pf_8mhz.toml`` and ``fcota_1pf_25mhz.toml``) on the small test tables, and holds the
folding pole of the deck within 5 % of (gm + gmbs + gds)/(2 pi C) of FP from the devices' own operating point
(css, cdd, overlaps and junction capacitances). The misses on the small tables are listed in
``tests/known_misses.toml``.

Before this check the sizer's worst unity-gain frequency lay about 10 % above the loop bench (14.3 against
12.9 MHz on the committed specification, the figures of commit 45f5aa4 as the issue of this check gave them; they
were not run again). These terms made the difference. Each figure in the list was read from the device operating
points (``print @m...[...]`` added to the deck) of the ``.op`` of the folding-pole deck at tt and 27 degC, in
``python3 -m empsize.sizecheck --kit sky130A --spec specs/fcota.toml --tables tests/cases/lut``, against the
sizer's own values:

- The gate-bulk capacitance of the input device, which the sizer left out of the load at OUT (54 fF at tt, or
  2.5 % of the node).
- The tail current, which the sizer took as a whole multiple of the core current, while the tail runs at a lower
  VDS than M1 (4 % less current and 3 % less gm).
- The body effect of both cascodes, which the sizer left out of their gain and of the folding pole (gmbs is about
  a fifth of gm).
- The capacitance of a node, for which the sizer took cgs and cgd where the node sees the self-capacitances css
  and cdd (45 against 67 fF at the source of the PMOS cascode at tt). The tables now hold css and cdd.
- The drain junctions, which the sizer counted as 0.5 fF per um of the whole width, while the schematic had none.

The tables below are made on the tables of ``make lut`` by the command in their first line.

.. include:: fcota_sizecheck.rst

Every figure holds 5 % except the folding pole at ff_rhigh and -55 degC, which the sizer puts 5.0 to 5.6 % low,
on the safe side. There the operating point's own (gm + gmbs + gds)/(2 pi C) gives 169.9 MHz against 172.1 MHz
of the deck (device values printed from the ``.op`` of the folding-pole deck at ff_rhigh and -55 degC of the first
command above, with the committed specification), so the formula holds, and the remaining 4.4 % sits in the capacitance of FP. At 1.62 V the PMOS source
MP2 runs at a VDS of 0.17 V, near its knee, where its cdd has risen to 51 fF from 10 fF at tt, and the sizer reads
it at its own estimate of the folding node's voltage.

Layout
------

``python3 -m empsize emit fcota --kit sky130A --out build/fcota`` writes the netlist, the GDS and the LEF from
the one ``Cell`` (``make all``). The top cell holds the OTA rows and the cgmbias layout as a placed cell, and LVS
compares the whole hierarchy in ``signoff run signoff/fcota.toml``.

.. list-table::
   :header-rows: 1

   * - Row, bottom to top
     - Pattern
   * - output mirror, NMOS cascodes, tail
     - ``DABBAD`` (MN1 A, MN2 B), ``DAAD|DBBD`` (MCN1, MCN2), ``DAAAAD`` (MT)
   * - input pair, lower row
     - ``D`` + ``BAAB`` four times + ``D`` (M1 A, M2 B)
   * - input pair, upper row
     - ``D`` + ``ABBA`` four times + ``D``
   * - PMOS sources and cascodes (in the n-well)
     - ``D`` + ``ABBA`` four times + ``D`` (MP1 A, MP2 B), ``DAAAD|DBBBD`` (MCP1, MCP2)

The input pair is a common-centroid array over two rows, and the PMOS sources and the output mirror are
interdigitated about their centres, each with a dummy at both ends whose gate is tied to its diffusion. A closed
p+ tap ring tied to VSS encloses the OTA rows, and an n+ ring encloses the PMOS row. The bias cell keeps its own
rings.

Each row has a routing channel above it, where met1 straps from the devices meet met2 tracks. A net that spans
rows (FN, FP, X, TAIL) climbs from channel to channel on a met3 riser over the rows, placed between its straps.
Only the ports and the nets of the bias cell run on met3 trunks right of the ring. The bias cell is placed below
the OTA with its right edge left of the trunks, and a met2 bridge track joins each of its nine pins to the trunk of
that net. Every port is a labelled met3 trunk, and the inner nets of the OTA are labelled on their tracks, so that
the own checks and the benches can name them.

The risers replaced trunks for the inner nets, which ran every such net out to the right of the ring and back.
They cut the cell from 19345 to 16684 um2 (the figure ``fcota.area_um2`` of ``signoff run signoff/fcota.toml``
before and after) and the wiring of the bias string (``doc/cgmbias.rst``). About a third of the bounding box is
still empty, because the bias is wider than the OTA and sits below it, and the NMOS rows are narrower than the PMOS
row.

Two own checks run on the built GDS in CI:

- ``python3 -m empsize.layout.check centroid build/fcota/fcota.gds`` extracts the gates from the GDS alone, groups
  them by gate net and diffusion nets, and requires the centroids of M1 and M2, of MP1 and MP2 and of MN1 and MN2 to
  coincide within 5 nm in both axes. All three coincide exactly.
- ``python3 -m empsize.layout.check guard build/fcota/fcota.gds --cell fcota`` requires every device inside a
  closed p+ tap ring tied to VSS.

Floorplan
---------

.. image:: figures/fcota_layout_before.png
   :width: 800px
   :alt: fcota layout, whole cell

The picture shows the committed layout, all levels of hierarchy, in the layer colours of the kit's KLayout
properties (``sky130A.lyp``). It was made after ``make all`` by::

   python3 -m empsize.layout.picture build/fcota/fcota.gds doc/figures/fcota_layout_before.png --width 800

The OTA rows sit in their guard ring at the top right, the bias cell spans the bottom, and the met3 trunks run
down the right edge beside the ring. The figures below are printed by ``python3 -m empsize.layout.picture
build/fcota/fcota.gds --floorplan``, which reads them from the GDS alone:

.. list-table::
   :header-rows: 1

   * - Outline
     - Lower left (um)
     - Upper right (um)
     - Size (um)
     - Area (um2)
   * - top cell ``fcota``
     - 0, 0
     - 127.480, 130.875
     - 127.48 x 130.875
     - 16684
   * - bias cell (``fcota_16_cgmbias``)
     - 0, 0
     - 117.680, 58.225
     - 117.68 x 58.225
     - 6852
   * - OTA guard ring (``fcota_15_ring_p``)
     - 57.530, 64.905
     - 117.480, 130.875
     - 59.95 x 65.97
     - 3955

The two outlines cover 10807 um2, so 35.2 % of the cell is empty. The corner left of the OTA ring and above the
bias (57.5 by 72.7 um) alone is a quarter of the cell. The empty fraction counts everything outside the outlines
as empty, including the trunks right of the ring and the nine met2 bridge tracks between the two cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - Row
     - Blocks
     - Length (um)
     - Devices (um)
     - Filled
   * - fcota
     - output
     - ``nmirror``, ``ncascode``, ``tail``
     - 54.39
     - 21.72
     - 39.9 %
   * - fcota
     - pair_lower
     - ``pair_lower``
     - 54.39
     - 15.69
     - 28.8 %
   * - fcota
     - pair_upper
     - ``pair_upper``
     - 54.39
     - 15.69
     - 28.8 %
   * - fcota
     - pmos
     - ``sources``, ``pcascode``
     - 54.39
     - 51.39
     - 94.5 %
   * - cgmbias
     - resistors
     - 18 resistors
     - 104.52
     - 101.52
     - 97.1 %
   * - cgmbias
     - nmos
     - ``core`` to ``MC3``, 16 blocks
     - 104.52
     - 98.80
     - 94.5 %
   * - cgmbias
     - pmos
     - ``mirror`` to ``MC4``, 6 blocks
     - 104.52
     - 38.82
     - 37.1 %
   * - cgmbias
     - pmos2
     - ``pullup``
     - 104.52
     - 41.21
     - 39.4 %

A row's length is the span of the tap strip it sits on, and every strip of a cell has the same span. The resistor
row of the bias has no strip and is given the span of the bias's strips. The device length is the part of that span
covered by the row's blocks. The command names each row by its blocks, and the row names of the table are those
of ``rows()`` in ``empsize/blocks/fcota.py`` and ``empsize/blocks/cgmbias.py``.

What we note as layout designers:

- Matching is in place where it counts. The input pair is a common-centroid array over its two rows, the PMOS
  sources and the output mirror are interdigitated, and each array has a dummy at both ends. The centroid check
  gives an offset of 0 on both axes for all three pairs. The cascode pairs (``DAAD|DBBD``, ``DAAAD|DBBBD``) are
  drawn as two arrays side by side, not interdigitated. In the bias, M2 is split either side of M1
  (``DBBD|DAD|DBBD``) and the mirror M3/M4 is ``DABBAD``. The two long pull-up devices (``AB``) have no dummies.
- Every row is packed from the left edge of its ring, so the matched arrays are not centred in the OTA ring and the
  cell has no axis of symmetry. The differential nets FN and FP share a channel on separate tracks, so their
  wiring is not a mirror image.
- The OTA is narrow against the bias. The input pair rows fill 29 % of their length and the output row 40 %, while
  the PMOS row is full. The two PMOS rows of the bias fill under 40 %, which leaves most of its n-well empty.
- The output row is as tall as the tail (10.9 um), with the mirror (3.1 um) and the cascodes (7.4 um) beside it, so
  the row has empty space above its shorter blocks.
- Routing takes the rest of the area. Each row has its met2 channel above it, whose tracks run right across the
  empty part of the row to the met3 risers and trunks. The trunks widen the cell by about 10 um past the OTA ring,
  and the bridge tracks set the gap between the bias and the ring.

Benches
-------

Every bench is a unity-gain buffer with 2 pF on OUT and INP at VDD/2.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - ``benches/loop.sp``
     - Tian's two-injection loop probe in the feedback wire between OUT and INN, ``.op`` and two ``.ac`` runs
       for each of the eight trim codes
     - ``dc_gain_db``, ``ugf_mhz``, ``pm_deg`` (lowest over the codes), ``idd_ua`` (highest)
   * - ``benches/tempco.sp``
     - the loop gain at ten temperatures, -55 to 125 degC in 20 degC steps, for every code
     - ``gain_var_db``, the largest peak-to-peak gain over the codes
   * - ``benches/offset.sp``
     - one mismatch sample a run, code 7
     - ``vos_mv``
   * - ``benches/noise.sp``
     - ``.noise`` referred to the input, code 7
     - ``vn_1k_nv``

Each short form is a kit's own deck of a few lines (the supply, the load, the input common mode as a fraction of
VDD, the code of the offset and noise runs, and the nodeset of the build) that includes the body shared by every
kit in ``benches/common/``. signoff and the project's assembler read the body in, so the run deck is the same as
before the split (``signoff sim signoff/fcota.toml loop offset noise tempco --corner tt --schematic`` gives the
same figures). The short forms in ``benches/`` run in CI. The long forms in ``benches/long/`` sweep more finely for
characterisation (100 points a decade to 10 GHz, 5 degC steps, a sweep of the input common mode and the whole
noise spectrum), selected by ``signoff run signoff/fcota.toml -D benches=benches/long``.

Every ``.op`` starts from ``build/fcota/fcota_nodeset.spice``, which every OTA deck includes. The build writes
it (``empsize emit fcota``, ``empsize.nodeset``) from the design's own operating points in the unity-gain buffer
at code 7, midway between tt at 27 degC and ss at -55 degC, each solved at 1.62 and 1.98 V, so that each node is a
line in VDD. It holds every net that a
MOS device touches, the nodes of Rb on either side of the trim switches included, but not the outputs of the trim
inverters, which the code moves by the whole supply. The build fails where a node of that point lies outside the
supply, which is the resistor string's unphysical root. A patched design, such as a fault's, thus starts from its
own point. With the four bias outputs alone, as first written, every ``.op`` went through dynamic gmin stepping
(about 380 Newton iterations). With the OTA nodes but without those of Rb, the closed switches still stalled Newton
at -55 degC. From the point at tt, as first generated, Newton fell back on gmin stepping at ss and ss_rlow at
-55 degC and at ff at -55 degC. From the point at ss and -55 degC alone every ``.op`` of the committed design
converged directly, but in one CI run the fault ``mirror_ratio_up`` (PMOS sources four times too wide) overflowed
the resistor model in the first Newton iteration of its loop run at tt and 125 degC, which voids the run. From the
midpoint that run and every ``.op`` of the committed loop bench at eleven corner and temperature points converge
directly, the latter on the schematic (``tests/test_benches.py`` holds four of them). The trim code is set on the three trim
sources by ``alter`` in the control section, because ``alterparam`` needs a ``reset`` that loads the models again.
At tt and 27 degC one loop run on the netlist with capacitance only took 9.0 s before and 3.1 s after, with the
same figures to within 0.05 % (the run deck of ``signoff sim signoff/fcota.toml loop --corner tt`` with each
version of the bench, on one core).

The bias core has roots with its resistor string volts outside the supply, and undamped Newton steps can reach
them at some codes and temperatures. Each deck therefore sets ``nodedamping``, checks that NBIAS, PBIAS, NCAS, PCAS
and the top of Rb lie inside the supply in the operating point that each analysis used (``keepopinfo``), retries
once by source stepping, and prints an error, which voids the run, if the bias is still outside.

ngspice solves every bench with KLU (``[spice] options`` of ``signoff/fcota.toml``). Its ``.noise`` does not run
with KLU ("Noise simulation is not (yet) supported with 'option KLU'"), so the noise deck selects Sparse itself.

Step bench
----------

``benches/step.sp`` applies a 10 mV step to INP of the unity-gain buffer (2 pF, INP at VDD/2) at every trim code
and measures how the output settles. The body is ``benches/common/step.sp``, under a SKY130 top of the same
form as the other OTA benches. The final value is the output 4 us after the step. The settling time runs from the
step to the last entry into a band of 0.1 % of the step (10 uV) around that value, and the overshoot is the peak
over the final value in % of the step.

A band of 10 uV is finer than the default tolerances of ngspice, which accept about 0.9 mV at 0.9 V, so the deck
sets ``reltol=1e-6`` and ``vntol=1e-9`` in its control section, after any options of the configuration. The
largest time step is 0.5 ns. A run fails where the bias leaves the supply, the output misses the step by more than
5 %, the output never enters the band, or the settling time exceeds half of the 4 us window. Past that point the
final value can no longer be trusted to a small part of the band.

The bench is not part of ``signoff/fcota.toml``, to avoid its CI time. Its rows (settling time at most 1 us,
overshoot at most 15 %) belong to the SG13G2 configuration.

``tests/test_step.py`` runs the body on ideal stand-ins for the cell. It holds the settling time of a single pole
at 10 MHz within 1 % of ln(1000)/(2 pi f), which is 110 ns, with no overshoot. With a second pole at half the
integrator's unity-gain frequency (phase margin 38.7 deg) it holds the overshoot within 1 % of the 30.5 % of a
second-order system of damping 0.35.

We ran the bench and the loop bench on the schematic at tt and 27 degC (``python3 -m empsize.stepcheck --kit
sky130A``). The two resistor kinds of the trim differ by 0.1 % at 25 degC (``doc/cgmbias.rst``), so all eight
codes give the same figures to four digits:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - unity-gain frequency, loop bench
     - 15.86 MHz
   * - phase margin, loop bench
     - 80.9 deg
   * - settling time, step bench
     - 57.85 ns
   * - overshoot, step bench
     - 0.0005 %
   * - settling time of a single pole at 15.86 MHz
     - 69.33 ns
   * - settling time of the two-pole loop with the same crossing and margin
     - 56.86 to 56.87 ns

The single pole overestimates the settling time by 20 %. A loop gain with a second pole that gives a margin of
80.9 deg closes into two real poles (damping 1.24), and the slower one lies at 1.27 times the crossing frequency.
That model comes within 2 % of the bench and, like the bench, gives no overshoot. The 0.0005 % of the bench is
50 nV, far inside the band.

Results
-------

The tables below are written by ``python3 -m empsize.results fcota`` (the command is in the first line of
``doc/fcota_results.rst``) from signoff's ``spec/values.csv`` and ``report.json`` of the runs they name, all on
the design as committed. Each loop figure is the worst over the eight trim codes. CI extracts both cells with wire
resistance (see Wire resistance below). The same run with capacitance only, and the schematic, are given beside
it.

.. include:: fcota_results.rst

Every binding row is met on the extracted layout, with and without wire resistance. The phase margin on the
extracted netlists lies well under the schematic's, because the schematic gives its devices no drain and source
areas, so ngspice draws no junction capacitance there, while the extracted netlist carries the areas of every
finger and the wiring. Most of it lands on the folding nodes, where the 159 um input devices and the 80 um PMOS
sources meet, and lowers the folding pole. The margin over the 10 MHz limit of the unity-gain frequency is
smallest at ss and ff_rhigh, where slow devices or high resistors give the least input gm.

The stretch row offset_sigma misses. The NMOS mirror MN1/MN2 is 4.44/0.5 um, chosen for gain, and its mismatch,
referred to the input by gm(MN)/gm(M1) of about 0.66, is the largest part of the offset. Its flicker noise is the
largest part of the input noise at 1 kHz for the same reason. The row stands on ``signoff/pending`` with its figure.

At 225 degC the models run past their range. The schematic gives more gain there than the extracted netlists. The
schematic lacks the drain junctions of the trim switches (48 um each), whose leakage at 225 degC loads the string of
Rb and raises the bias current. The figure is reported, not judged.

Offset budget
-------------

The sizer can only size the mirror for offset if it knows the kit's matching, so the coefficients are read from
the kit's own mismatch models rather than typed in. ``python3 -m empsize.pelgrom --kit sky130A --samples 400 --seed 1
--jobs 2 --write empsize/kits/pelgrom/sky130A.toml`` draws 400 pairs of each of four widths (4, 8, 16 and 32 um,
one finger) at L = 0.5, 1 and 2 um in a single ngspice deck with the mismatch section of tt (``tt_mm``, the draws
that signoff uses), one seed for each length. Every device has its own ammeter at VDS = VDD/2 and is read at two
gate voltages, where gm/ID of the nominal device is 10 and 5 S/A. With dI/I = dbeta/beta - (gm/ID) dVT at both
points, each pair gives its dVT and dbeta/beta. For each length we fit

- sigma(dVT) = A_VT/sqrt(WL) and
- sigma(dbeta/beta)^2 = A_beta^2/(WL) + C_beta^2,

and the command fails when one width departs more than 20 % from the VT fit, or from the current-factor fit
where A_beta is 0.2 % um or more. The table is read by
``empsize.pelgrom.read_table``, which takes the row of the nearest length.

The SKY130 models draw VT alone (``delvto`` of each instance, with a small extra factor at short L and narrow W).
The small A_beta in the table comes from the VT shift, which also moves the mobility degradation; it adds less than
0.1 mV to any pair below. SG13G2 draws its mismatch the same way, per instance with ``agauss`` in the
``mos_tt_mismatch`` section, so the same command writes ``empsize/kits/pelgrom/ihp-sg13g2.toml`` (``--kit ihp-sg13g2``,
same options). There the models also draw the current factor and absolute spreads of W and L, so C_beta is about
0.5 % at L = 0.5 um and halves with each doubling of L.

The fit was checked against a second simulation of a different kind. ``python3 -m empsize.pelgrom --kit sky130A
--dev nfet_01v8 --direct 4.44/0.5/2 --runs 100 --seed 1 --jobs 2`` runs one pair of diodes of the mirror's size
per ngspice run, seeds 1 to 100, at the current of gm/ID = 10, and takes sigma of the difference of their VGS.

.. list-table:: Fit against a direct run of 100 diode pairs (sigma of dVGS at gm/ID = 10)
   :header-rows: 1

   * - Device
     - Size (um)
     - From the table (mV)
     - Direct (mV)
     - Ratio
   * - nfet_01v8
     - 4.44/0.5, nf = 2
     - 3.49
     - 3.97
     - 1.14
   * - pfet_01v8
     - 80/2, nf = 8
     - 0.66
     - 0.72
     - 1.09

Both runs use the same seeds, so their sampling errors (about 7 % for 100 samples) are largely shared. The
table sits a few percent low for the mirror, because the row for L = 0.5 um is fitted over widths up to 32 um and
the models raise the VT spread of narrow devices.

The input-referred offset of each pair is (gm/gm(M1)) sigma(dVT) with the sizer's gm of ``designs/sky130A/fcota.toml``,
plus (ID/gm(M1)) sigma(dbeta/beta). The cascodes are not counted, because the device below each of them
degenerates it by its output resistance, and the tail drives both sides alike. ``python3 -m empsize.offset --kit
sky130A`` prints this budget. With ``--runs`` it also takes the shares from simulation of the committed schematic,
in two ways:

- Sensitivity: the offset bench at tt without mismatch, with a source of +/-1 mV in series with the gate of each
  OTA device in turn, gives dVos/dVT of that device. The product with the table's sigma of one device is the
  "sensitivity x table" column.
- Samples: each of the 30 samples of ``signoff sim signoff/fcota.toml offset --corner tt --schematic --out
  /tmp/pelgrom-off`` is run again from signoff's own deck, which must print the same offset, and ngspice reports
  the ``delvto`` that was drawn for each device. Each sample's offset is split into the sum over devices of
  dVos/dVT times that shift. The "samples" column is the spread of each pair's part over the 30 samples, and the
  rest is what the sum leaves of the sample offsets (the bias cell and second-order terms).

The tables below are written by the command in the first line of ``doc/fcota_offset.rst``, on the design as
committed, from the table above and the 30-sample run just named.

.. include:: fcota_offset.rst

The three columns agree on each pair. The sensitivity of the mirror (0.659) is the sizer's gm ratio of 157/238 uS,
and that of the PMOS sources is 7 % under the predicted ratio. The 30 samples give 2.79 mV against 2.50 mV by
calculation, which is inside the sampling error of a sigma from 30 samples (about 13 %). The mirror carries three
quarters of the variance or more in every column. The shares of the samples do not add to 100 % because the pairs'
parts are not exactly uncorrelated over 30 samples. The extracted layout gives 3.17 mV in the sign-off run, which we
have not split here.

To reach 2 mV, the mirror must grow. ``empsize.offset.mirror_for`` scales W and L of MN1/MN2 by the same factor,
so that gm/ID, VDSAT and the gm ratio stay at the mirror's current, and takes the least factor that brings the
calculated total to 1.8 mV. That is 6.395/0.72 um with two fingers, 2.07 times the present area. The runs of the
last two tables change only MN1/MN2 in the committed schematic. The headroom of MN2 is unchanged (67 mV at ff_rhigh
and -55 degC, against the 50 mV of the compliance check), and the extra gate capacitance on X costs 0.5 degree of
phase margin at tt. A 30-sample run with the larger mirror, the layout and the other corners have not been run, and
the design point is unchanged. Since the samples run about 10 % over the calculation, the sizer should keep a
margin under 2 mV when it takes this rule.

Wire resistance
---------------

Wire resistance matters at the folding nodes and at OUT, where a few ohms and femtofarads move the phase margin,
and in the path of Rb, where it adds to the string (``doc/cgmbias.rst``). CI extracts both cells with wire
resistance (``parasitics = "rc"``), and every row is signed off on the rc netlists. Two changes made that
affordable:

- Every ``.op`` converges directly now (Benches above), which cut the cost of every run with either extraction.
- ngspice solves the rc netlists with KLU. One loop run at tt took 20 to 23 s with KLU against 53 to 56 s with
  Sparse, at each of -55, 27, 125 and 225 degC, with the same figures to every printed digit (``signoff sim
  signoff/fcota.toml loop --corner tt -j 2`` with and without ``[spice] options = "klu"``, on 2 cores of a loaded
  machine).

``.ci/run`` was then measured on two cores with rc on both cells, with rc on the OTA alone and with capacitance only,
each with KLU, and with rc on both cells with each solver on eight and on two cores (``doc/ci_budget.rst``). With rc
on both cells and KLU it ends within 60 minutes on two cores; with Sparse it does not.

The bias rows cost the most with wire resistance: the bias bench sweeps temperature 32 times in each of its 36
runs, and with rc one run took 40 to 50 s against about 13 s with capacitance only. They are the first place to look for
time when the SG13G2 configuration joins CI. ``-D bias_wires=c -D ota_wires=c`` runs the same configuration with
capacitance only, as in the second set of results above.

Compliance
----------

``python3 -m empsize.margins`` (after ``signoff extract signoff/fcota.toml fcota``) matches every transistor of the
extracted netlist to its schematic device by gate and diffusion nets, solves the unity-gain buffer at code 7, and
prints the least VDS - VDSAT over the fingers of each current source, cascode and bias device where the
constant-gm overdrive is largest and smallest. It fails under 50 mV, and CI runs it on the netlist that signoff
extracts. With wire resistance every terminal lands on a wire piece (``fn__label10xt32``), which the check maps to
its net (``fn``) before matching. A piece whose prefix names no net fails the check.

.. include:: fcota_margins.rst

The NMOS mirror at ff_rhigh and -55 degC is the tightest device. With the PCAS diode MC4 at 0.42 um, as first
built, MC3 had -24 mV at ss_rlow_lv and 125 degC (PCAS near 0.08 V). The diode is now 0.84 um wide, which lifts
PCAS most at the hot and slow corner, where the overdrive is largest.

Crossings
---------

The specification's corners pair slow devices with high passives at 1.62 V and fast devices with low passives at
1.98 V, and the project's corners add ss_rlow, ff_rhigh and ss_rlow_lv. The three combinations of devices (ss, ff),
passives (low, high) and supply (1.62, 1.98 V) that no corner holds were run once outside CI with the loop bench on
the layout extracted with wire resistance, at -55, 27 and 125 degC. Each run takes a corner and moves its supply,
so "ss at 1.98 V" is slow devices with high passives, "ff at 1.62 V" fast devices with low passives, and
"ff_rhigh at 1.98 V" fast devices with high passives.

.. include:: fcota_crossings.rst

Every binding row holds at the three crossings. The unity-gain frequency is least at 1.98 V and 125 degC with
high passives, where the bias current is lowest. The same runs also solve the buffer at 225 degC. No crossing
was added as a corner, since none misses a row.

Verification
------------

``empsize verify fcota --corners tt,ss,ff --mc 30 --seed 7`` runs the benches of both cells through ``signoff sim``
on the extracted netlists, or on the schematic with ``--schematic``, and prints signoff's tables, the rows that miss
at the chosen corners, ``signoff/pending`` and the prediction check with every device. It makes two calls. The OTA
benches (loop, tempco, offset, noise) run at the load of the spec file (``--spec``, by default
``specs/fcota.toml``), passed as ``--at cload=...``. The bias benches (bias, startup, biascard) run in a call of
their own, because signoff refuses a setting that a deck does not use. Every verdict is signoff's. The command
exits with 1 when a binding row misses at the chosen corners or the prediction check cannot run (a design point
without predictions, a failed operating point), and with 2 on bad input, with one line on stderr.

Note that ``--mc`` makes signoff draw its samples at every chosen corner and for every bench, not only for the rows
that ask for samples, so the command above runs each bench 90 times with mismatch. signoff writes into a pipe in
blocks, so verify reads it through a pseudo-terminal to pass each line on as it comes.

The report of the command as typed, with ``--jobs 5``, is ``doc/fcota_verify.md``. It took 116 minutes beside other
runs and exited with status 1. Every binding row of the OTA holds at tt, ss and ff with 30 samples at each, and so
do the bias rows at the corners. The row ``bias_gm_spread_mc`` has no value, because 5 of the 30 samples at ff end in
an ngspice error on the res_xhigh_po string ("out of range for ^", the unphysical root of the string), so that row
is not measured there. The specification draws its samples at tt alone, where all 30 hold in the sign-off run. The
stretch row offset_sigma misses at every corner.

The datasheet (``doc/datasheet_fcota.rst``) holds the specification table of the sign-off run with the Bode plot,
the gain and the bias gm over temperature for every trim code, the offset samples and the noise spectrum.

Faults
------

The first three patches change the committed design point in signoff's copy, and ``make all`` builds the views
again. The two layout faults damage the built GDS and LEF with the scripts in ``tests/faults/``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted
   * - mirror_ratio_up
     - PMOS sources 320/2 (16 copies of M3) in place of 80/2
   * - mirror_ratio_down
     - tail 20/1 (2 copies of M1) in place of 40/1
   * - cascode_length_cut
     - both cascodes at L = 0.15 um
   * - shorted_cascode_bias
     - a met4 bridge with two via3 from the NCAS trunk to the VSS trunk
   * - swapped_lef_pins
     - the names INP and INN exchanged in the LEF
   * - missing_guard_ring
     - the assembler leaves out the p+ tap ring of every cell

What caught each, as signoff printed it, is the last table of the results. In each of the first three the loop
gain still crosses unity, so the runs give figures and are not void.
