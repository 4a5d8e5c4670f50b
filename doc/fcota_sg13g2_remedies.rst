Folded cascode on SG13G2: gain remedies
=======================================

Design
------

The SG13G2 folded cascode (NMOS input pair, PMOS sources and cascodes, NMOS cascoded mirror, single-ended output)
cannot hold the 60 dB DC-gain limit at ss, 1.08 V and 125 degC (see ``fcota_sg13g2_sizing.rst``). We compared three
remedies in quick ngspice decks with ideal bias: the folded cascode with a gain-boosted output cascode, a two-stage
Miller OTA, and the plain folded cascode with another current split and longer devices. The limits are unchanged:
60 dB, 10 MHz, 60 deg and 200 uA including the bias cell (about 20 to 45 uA).

The decks are in ``benches/study/fcota_sg13g2`` and are run from the project root by

::

    .venv/bin/python benches/study/fcota_sg13g2/run.py benches/study/fcota_sg13g2/DECK.sp POINTS [param=value ...]

where ``POINTS`` is a comma list of ``ss125``, ``tt27``, ``tt-55``, ``tt125``, ``ss-55``, ``ff-55``, ``ff125``,
``ssl125`` (ss_rlow_lv), ``ffh-55`` (ff_rhigh) and ``ssr-55`` (ss_rlow). The runner adds the kit's model lines, VDD of the corner and the
temperature, applies the ``.param`` overrides after the deck, and prints the DC gain, UGF, phase margin, the current
from VDD and, for each device, gm/ID, gm/gds, VDS, ``vdss`` and VDS - ``vdss`` (through ``Kit.probe``). It runs two
ngspice processes at most, each with ``set num_threads=1``.

Testbench
---------

- Unity-gain buffer with 2 pF on the output and the input at VDD/2.
- The loop is closed for DC by a 1e12 H inductor from the output to the inverting input, and that input is held at
  AC ground by 1 F, so the AC result is the open-loop gain at the buffer's own operating point.
- The tail is an ideal current source. The PMOS source gate, the cascode gates and the booster load gate are set by
  replica diodes fed by ideal currents from a separate supply, so the folding nodes sit at VDD - ``kvps`` and the
  diode-side mirror drain at ``kvns`` at every corner. Those replica currents are not in the supply figures.
- With ideal bias the resistor corner has no effect, so ss_rlow_lv (1.08 V, ss devices) gives exactly the ss figures.

Note that an inductor of 1e6 H, tried first, loads the output with 6 Mohm at the 1 Hz point and took 0.5 to 7 dB off
the gain of the high-impedance variants. Every figure below is from the 1e12 H decks.

Candidates
----------

.. list-table:: Figures of the candidates (ideal bias, unity-gain buffer, 2 pF)
   :header-rows: 1

   * - Candidate
     - Gain ss 125 C (dB)
     - Gain tt 27 C (dB)
     - UGF, PM at tt 27 C
     - UGF, PM at ss 125 C
     - Current from VDD (uA)
     - Command (deck, points, overrides)
   * - Folded cascode, reference sizes
     - 53.8
     - 59.3
     - 21.9 MHz, 75.8 deg
     - 15.9 MHz, 75.9 deg
     - 46.7
     - ``fc.sp ss125,tt27,ss-55,ff-55``
   * - (c) longer NMOS mirror and cascode (4 um, 2 um)
     - 56.2
     - 61.8
     - 18.5 MHz, 62.2 deg
     - 13.2 MHz, 62.5 deg
     - 46.7
     - ``fc.sp ss125,tt27 kln=4u kwn=24u klc=2u kwc=32u``
   * - (c) sources at 2/3 of the tail (4 uA per cascode)
     - 61.6
     - 66.4
     - 19.9 MHz, 67.4 deg
     - 14.2 MHz, 68.4 deg
     - 31.3
     - ``fc.sp ss125,tt27 kis=16u``
   * - (c) both, mirror drains at 0.28 V
     - 64.7
     - 69.3
     - 15.0 MHz, 59.8 deg
     - 10.8 MHz, 61.1 deg
     - 31.3
     - ``fc.sp ss125,tt27 kis=16u kvns=0.28 kln=4u klc=2u kwc=32u``
   * - (a) boosted NMOS output cascode
     - 68.9
     - 73.7
     - 22.0 MHz, 65.6 deg
     - 15.9 MHz, 66.5 deg
     - 37.5
     - ``fcgb.sp ss125,tt27,ss-55,ff-55,ff125,ssl125,ffh-55,ssr-55``
   * - (b) five-transistor stage and PMOS common source
     - 57.5
     - 60.7
     - 16.8 MHz, 61.9 deg
     - 12.3 MHz, 61.7 deg
     - 63.7
     - ``ts.sp ss125,tt27,ss-55,ff-55``
   * - (b) same, 4 um input and sink, 80 uA second stage
     - 61.2
     - 64.5
     - 16.0 MHz, 65.0 deg
     - 11.6 MHz, 64.0 deg
     - 93.5
     - ``ts.sp ss125,tt27 kli=4u kwi=80u kln=4u kwn=40u ki2=80u kw6=120u kcc=1.4p krz=3k``

The boosted folded cascode was also run at the other points. The gain is 72.2 to 76.7 dB, the UGF 15.6 to 30.7 MHz
and the phase margin 62.6 to 65.8 deg over ss -55 C, ff -55 C, ff 125 C, ff_rhigh -55 C and ss_rlow -55 C. The
lowest margin (62.6 deg at ss -55 C) is at the highest UGF, where the booster's own pole comes closest. ss_rlow_lv
at 125 C gives the figures of ss at 125 C (68.9 dB, 15.9 MHz, 66.5 deg), as it must with ideal bias. At tt the gain
is 75.1 dB at -55 C and 70.8 dB at 125 C, so even with fixed currents it moves 4.3 dB over temperature
(``fcgb.sp ss125,tt27,ss-55,ff-55,ff125,ssl125,ffh-55,ssr-55,tt-55,tt125``).

The reference and the two-stage decks were run at ss -55 C and ff -55 C too (reference 60.7 and 62.9 dB, two-stage
61.5 and 64.1 dB). The remaining variants ran at ss 125 C and tt 27 C only.

Folded cascode with a boosted cascode (a)
-----------------------------------------

Deck ``fcgb.sp`` (defaults of the deck): tail 24 uA, sources 18 uA each, so each cascode carries 6 uA. The input pair
is 80/2 um, the PMOS sources 80/2 um at 0.25 V below VDD, the PMOS cascodes 40/0.5 um, the NMOS cascodes 16/1 um and
the mirror 12/2 um. The booster on the output cascode is a common-source NMOS (4/2 um) with a PMOS source load
(4/2 um) at 2 uA. The PMOS cascode has no booster. With the NMOS side boosted, the PMOS side (about 12 Mohm at ss 125 C against
roughly 170 Mohm) now sets the gain at 68.9 dB.

.. list-table:: VDS - vdss of the boosted folded cascode (mV)
   :header-rows: 1

   * - Device
     - ss 125 C
     - tt 27 C
     - ss -55 C
   * - Input pair (M1, M2)
     - 313
     - 446
     - 497
   * - PMOS sources (M3, M4)
     - 74
     - 111
     - 140
   * - PMOS cascodes (M5, M6)
     - 145
     - 237
     - 207
   * - NMOS cascode, diode side (M7)
     - -95
     - -48
     - 60
   * - NMOS cascode, output (M8)
     - 129
     - 206
     - 91
   * - NMOS mirror, diode side and output (M9, M10)
     - 13, 88
     - 63, 146
     - 100, 261
   * - Booster input (MA8)
     - 325
     - 411
     - 638
   * - Booster load (ML8)
     - 380
     - 494
     - 212

The output mirror drain sits at the VGS of the booster: 0.26 V at ss 125 C and 0.36 V at ss -55 C. That is more than
the plain cascode gives the mirror, and the output cascode keeps 91 mV or more at these three points, so the booster
costs no headroom at the output. The booster's own devices keep 0.2 V or more. Its gain (gm/gds of the input device) is 31 at ss 125 C.

The diode-side cascode is below its ``vdss`` hot, because the mirror VGS falls to 0.26 V at ss 125 C while the
ideal diode-side drain level stays at 0.2 V. It costs no gain, but the mirror ratio depends on it. The two mirror
drains also differ (0.2 V against the booster VGS), so the output branch carries 5 % (ss 125 C) to 12 % (ss -55 C)
more current than the diode branch, which is a systematic offset. A
booster on the diode side as well made it worse, since the booster VGS then sits above the mirror VGS hot and the
cascode goes fully into triode. A real NCAS must therefore track the mirror VGS, or the diode side drops its cascode.

A PMOS booster on the PMOS cascode would hold the folding node at VDD - VSG of the booster, about 0.6 V at 1.08 V,
which leaves the PMOS cascode under 0.1 V at an output of 0.54 V. It is not needed and was not simulated.

Two-stage Miller OTA (b)
------------------------

Deck ``ts.sp``: NMOS input pair on a 12 uA tail, PMOS mirror load, PMOS common-source second stage, NMOS current
sink, Miller capacitor with a series resistor. The gain is set by the input pair and the sink, whose gm/gds at
125 C are only 22 to 28 and 33 to 41 at 2 to 4 um. With 4 um on both it reaches 60.5 dB, and the 80 uA second stage
restores the phase margin. It holds 61.2 dB at ss 125 C, which is little margin for about 2.5 times the current of
(a), and its gain rises only 3 dB from ss 125 C to tt 27 C. A folded-cascode first stage with a common-source
output would give ample gain, but it brings back the stacking of the folded cascode and the Miller pole splitting
together, so we did not pursue it here.

The input common mode of 0.54 V leaves the input pair 89 mV (ss 125 C) of VDS - ``vdss``, because the first-stage
output sits one PMOS VSG below VDD.

Folded cascode with another split or longer devices (c)
-------------------------------------------------------

- Longer NMOS mirror and cascode (4 and 2 um) gain 2.4 dB and cost 13 deg of phase margin, from the larger mirror
  and cascode capacitance at the folding side.
- Less current in the cascodes (sources at 2/3 of the tail, 4 uA per cascode) raises the output resistance and gives
  61.6 dB at ss 125 C with 14.2 MHz and 68 deg. The PMOS sources then keep 31 mV, and the mirror 14 mV hot.
- Both together give 64.7 dB, but the UGF falls to 10.8 MHz at ss 125 C and the phase margin to 59.8 deg at tt, so
  the limits are broken before any real bias or mismatch is added.

The split alone is the cheapest change, but 1.6 dB of margin at ideal bias is unlikely to survive the real cascode
levels of the bias cell and the current spread of the sources.

Recommendation
--------------

We recommend the folded cascode with a boosted NMOS output cascode (a). It has 8.9 dB of margin at ss 125 C, keeps
15.6 MHz and 62.6 deg or more at every point that ran, and draws 37.5 uA plus the bias cell and its replica branches,
well inside 200 uA. It keeps the topology and the sizer's folded-cascode model, with one booster stage to add.

With ideal bias the recommendation stands on gain, UGF and margin, but not on the gain variation at tt. The
section below replaces the ideal bias by the SG13G2 cgmbias.

With the bias cell
------------------

Deck ``fcgb_bias.sp`` is the boosted folded cascode of ``fcgb.sp`` with every bias taken from the built SG13G2
cgmbias (``build/ihp-sg13g2/cgmbias/cgmbias.spice`` and its nodeset, from ``make all``), so the currents follow the
cell over the corners. The cell, the OTA and the PCAS generator all draw from the one VDD, and every supply figure
includes them. The sizes are ratios of the cell's devices:

- Tail, four copies of M1 (16/1, ng 4), on NBIAS. It carries 4 times the core current.
- PMOS sources, six fingers of M3 (30/1, ng 6), on PBIAS, 3 times the core current each, so each PMOS cascode
  carries the core current (5.1 uA at tt and 27 C).
- The input pair, PMOS cascodes (40/0.5) and NMOS output cascode (16/1) as in ``fcgb.sp``.
- The diode side of the NMOS mirror (12/2) has no cascode. The booster (6/2) runs at the mirror's density and length
  from a PMOS load of one M3 finger (5/1) on PBIAS, so it holds the output mirror drain at the diode's level. The two
  drains stay within 20 mV of each other at every point.
- The cascode gates take the cell's PCAS (``kown=0``), a wide-swing generator inside the deck (``kown=1``), or a
  fixed level ``kvp`` below VDD (``kown=2``). NCAS serves the cell's start-up alone.

The runner ``bias_run.py`` takes the deck, the corners (``all`` for the six corners of ``signoff/fcota_sg13g2.toml``),
the temperatures (a list or ``low:high:step``), the codes (``chosen``, ``all`` or a list) and ``.param`` overrides.
The chosen codes are those of ``doc/cgmbias_sg13g2.rst`` (tt 3, ss 1, ff 6, ss_rlow 4, ff_rhigh 3, ss_rlow_lv 3).
It prints the figures of the study, the core current, VDS - ``vdss`` of every device group and the window of VDD -
PCAS described below. A run that fails or finds no unity-gain crossing is counted as failed and printed as such.
The commands below are run from the project root with ``.venv/bin/python benches/study/fcota_sg13g2/bias_run.py
benches/study/fcota_sg13g2/fcgb_bias.sp`` ahead of the arguments shown.

Figures at the chosen code
~~~~~~~~~~~~~~~~~~~~~~~~~~

Worst of -55, 27 and 125 C with the cell's PCAS (``all -55,27,125 chosen``). The supply is the largest, the other
columns the least, and the margins are VDS - ``vdss`` in mV.

.. list-table::
   :header-rows: 1

   * - Corner (code)
     - Gain (dB)
     - UGF (MHz)
     - PM (deg)
     - Supply (uA)
     - PMOS sources
     - PMOS cascodes
     - Mirror
     - Tail
     - NMOS cascode
   * - tt (3)
     - 66.0
     - 22.4
     - 64.3
     - 93.4
     - 64
     - 100
     - 50
     - 222
     - 205
   * - ss (1)
     - 65.3
     - 17.0
     - 67.5
     - 72.0
     - 38
     - 88
     - 83
     - 160
     - 129
   * - ff (6)
     - 65.8
     - 29.0
     - 61.2
     - 127.3
     - 92
     - 104
     - 23
     - 277
     - 273
   * - ss_rlow (4)
     - 66.4
     - 25.9
     - 64.2
     - 114.6
     - 70
     - 129
     - 103
     - 224
     - 206
   * - ff_rhigh (3)
     - 64.3
     - 19.7
     - 64.4
     - 79.8
     - 58
     - 64
     - 2
     - 213
     - 196
   * - ss_rlow_lv (3)
     - 61.4
     - 21.7
     - 66.1
     - 100.2
     - 46
     - 50
     - 96
     - 129
     - 97

Every point holds 60 dB, 10 MHz, 60 deg and 200 uA. The least gain, 61.4 dB at ss_rlow_lv and 125 C, is 7.5 dB
below the ideal-bias figure of that point, because each cascode there carries the core current, 10.9 uA, against 6 uA
in ``fcgb.sp``. The core current runs from 3.54 uA (ss, -55 C) to 13.7 uA (ff, 125 C), and the UGF and the supply
move with it (17.0 MHz at ss and -55 C, 127.3 uA at ff and 125 C). The booster devices keep 152 mV and the input
pair 187 mV or more.

At tt over all eight codes (``tt -55,27,125 all``) the least gain is 65.4 dB (code 7, 125 C), the least UGF
21.7 MHz and phase margin 64.1 deg, the largest supply 98.5 uA, and the PMOS sources keep 63 mV or more. The code
moves the gain by 1 dB at 125 C.

Headroom
~~~~~~~~

Two groups miss the 50 mV aim:

- The PMOS sources keep 38 mV at ss and -55 C and 46 mV at ss_rlow_lv and -55 C, while the PMOS cascodes keep
  50 mV at ss_rlow_lv and 125 C. The cell's PCAS sits too low when cold and too high when hot for both at once.
- The NMOS mirror keeps 2 mV at ff_rhigh and 23 mV at ff, both at 125 C. Both mirror drains sit at the diode's own
  VGS by design, so the output device is exactly as far into saturation as the diode. That is low hot at fast
  devices, where the 12/2 mirror runs in weak inversion. It does not limit the gain there (64.3 dB at ff_rhigh).

The window of VDD - PCAS that keeps 50 mV on both the output source (M4) and its cascode (M6) follows from one
operating point per point, because the cascode VSG barely moves with its gate. It is printed by every run.

.. list-table:: VDD - PCAS for 50 mV on M4 and M6, against the cell (V, ``all -55,27,125 chosen``)
   :header-rows: 1

   * - Corner
     - -55 C
     - 27 C
     - 125 C
   * - tt
     - 0.577 to 0.885 (cell 0.591)
     - 0.598 to 0.833 (0.645)
     - 0.618 to 0.761 (0.711)
   * - ss
     - 0.611 to 0.866 (0.599)
     - 0.627 to 0.811 (0.643)
     - 0.639 to 0.734 (0.697)
   * - ff
     - 0.544 to 0.904 (0.585)
     - 0.572 to 0.856 (0.651)
     - 0.606 to 0.791 (0.737)
   * - ss_rlow
     - 0.636 to 0.999 (0.657)
     - 0.666 to 0.952 (0.722)
     - 0.699 to 0.886 (0.806)
   * - ff_rhigh
     - 0.517 to 0.770 (0.525)
     - 0.531 to 0.714 (0.569)
     - 0.543 to 0.638 (0.624)
   * - ss_rlow_lv
     - 0.630 to 0.876 (0.626)
     - 0.656 to 0.827 (0.684)
     - 0.683 to 0.758 (0.757)

The edges are estimates, and a fixed PCAS (``kown=2``) checks them. At ss and -55 C, 0.611 V below VDD gives the
sources 48 mV. At ss_rlow_lv and 125 C, 0.68 V gives the sources 61 mV, so the lower edge is about 13 mV
conservative there, and 0.76 V gives the cascodes 48 mV (``ss_rlow_lv,ss 125,-55 chosen kown=2 kvp=V``). No single
level serves every point, since the windows of ss_rlow at 125 C and ff_rhigh at 125 C do not overlap. A generator
must therefore track. What it must give is VDD - PCAS within each window above, which for the PMOS devices at 1.08 V
and 125 C is a band of 75 mV (ss_rlow_lv) to 95 mV (ff_rhigh) wide.

The generator we tried (``kown=1``) is a wide-swing cell: a PMOS diode at the cascode's length (20/0.5, half the
cascode's density) on a PMOS at the sources' length (``kgw3``/1) whose gate is on the diode's drain, fed by an
NMOS of 2/1 on NBIAS, half the core current (1.8 to 6.9 uA over the points). Its width sets the source VSD.

.. list-table:: Wide-swing PCAS generator, worst of the 18 chosen-code points (``all -55,27,125 chosen kown=1 kgw3=W``)
   :header-rows: 1

   * - ``kgw3``
     - PMOS sources (mV)
     - PMOS cascodes (mV)
     - Least gain (dB)
   * - 0.7 um
     - 57
     - 18
     - 58.1
   * - 0.8 um
     - 49
     - 38
     - 60.3
   * - 0.85 um
     - 45
     - 47
     - 61.1
   * - 0.9 um
     - 42
     - 55
     - 61.8
   * - 1 um
     - 36
     - 70
     - 62.8
   * - 1.5 um
     - 15
     - 122
     - 64.6

The worst source is always at ss and -55 C and the worst cascode at ss_rlow_lv and 125 C. The generator's VSD rises
with the core current, which grows about 2.2 times from -55 to 125 C, faster than the window moves. Its diode width
(5, 10 and 20 um) moves the figures by 10 mV at most. No width keeps 50 mV on both, and the best balance (0.85 um,
45 and 47 mV) is no better than the cell's own PCAS (38 and 50 mV). At 0.9 um the figures at the chosen code are
within 0.4 dB, 0.1 MHz and 0.1 deg of those with the cell's PCAS, and the generator adds 7.1 uA at ff and 125 C
(134.4 uA in all). The gain at ss_rlow_lv and 125 C grows from 58.1 to 64.6 dB as the cascode headroom there goes from 18 to
122 mV, so that point rewards a generator that tracks better.

PMOS headroom remedies
~~~~~~~~~~~~~~~~~~~~~~

We tried three changes to the PMOS side of ``fcgb_bias.sp`` to bring both the PMOS sources and the PMOS cascodes to
50 mV over ``vdss`` at the chosen codes. Every figure is the worst of the six corners at -55, 27 and 125 C
(``all -55,27,125 chosen`` followed by the overrides shown). The supply is the largest and includes every added
branch. All 18 points ran in every try.

.. list-table:: PMOS headroom at the chosen codes, worst of 18 points
   :header-rows: 1

   * - Try
     - PMOS sources (mV)
     - PMOS cascodes (mV)
     - Gain (dB)
     - UGF (MHz)
     - PM (deg)
     - Supply (uA)
     - Overrides
   * - Reference, cell PCAS
     - 38
     - 50
     - 61.4
     - 17.0
     - 61.2
     - 127.3
     - none
   * - 1, sources 60/0.5 um on their own diode
     - 52
     - 52
     - 60.8
     - 17.0
     - 63.9
     - 155.1
     - ``kself=1 kls=0.5u kws=60u kdr=1.13``
   * - 2, PBIAS replica on a 1/0.5 um diode
     - 40
     - 51
     - 62.8
     - 17.0
     - 61.3
     - 134.5
     - ``kown=4 ktn=2 ktw=6u kbw=1u``
   * - 3, PMOS cascodes 80/0.5 um, cell PCAS
     - 53
     - 27
     - 60.9
     - 16.9
     - 59.7
     - 127.6
     - ``kwpc=80u kngpc=8``

**Sources on their own diode (1).** The sources (``kls``, ``kws``, six fingers) take their gate from a PMOS diode of
the same length, fed by one copy of M1 on NBIAS (``kself=1``). The headroom comes from the shorter length, not from the
separate diode. At W/L of 120 the sources have a lower ``vdss``, and the gate area per source stays at 30 um². The
costs are as follows:

- The diode branch adds one core current (3.5 to 13.7 uA). The sources also run a little above the reference ratio,
  so the supply at ff and 125 C rises by 27.8 uA to 155.1 uA.
- The feed NMOS sits at VDD - VSG instead of at its own VGS, so it carries about 16 % more than M1. The diode is
  made 1.13 times a third of a source (``kdr``) to correct this. The figures move with that trim: 1.10 gives 50 and
  54 mV, 1.15 gives 53 and 50 mV (``kself=1 kls=0.5u kws=60u kdr=1.1`` and ``kdr=1.15``). Because each cascode
  carries the difference of the source and half the tail current, the cascode current is about three times as
  sensitive to the ratio.
- The least gain falls by 0.6 dB, because the 0.5 um sources have a lower output resistance.

With the reference geometry and no trim (``kself=1 kls=1u kws=30u``) the figures are 25 and 58 mV. With 2 um sources
(``kself=1 kls=2u kws=120u kdr=1.15``) they are 19 and 65 mV. A feed cascoded from NCAS (``kself=1 kfc=1``) gives 60
and 49 mV but a phase margin of 56.7 deg, because NCAS is 0.51 V at ss and -55 C and starves the feed. Try 1 also
nearly opens a common window of VDD - PCAS. Its edges are 0.659 V (ss_rlow, 125 C) and 0.652 V (ff_rhigh, 125 C),
so one level misses by 7 mV, against 61 mV (0.699 and 0.638 V) for the reference. Its gain span at tt, code 3, from -55 to 125 C is 8.60 dB
(64.47 to 73.07 dB, ``tt -55:125:10 3 kself=1 kls=0.5u kws=60u kdr=1.13``), against 10.94 dB for the reference, so
the gain variation row is still broken.

**Tracking generator (2).** A PMOS diode at the sources' density and length stacked on a diode at the cascode's
length (``kown=3 ktn=2 ktw=5u kbw=20u``) sets VDD - PCAS near two VSG, about 1.1 V, well above every window. PCAS
then falls to about 0.1 V, the feed goes into triode and the cascodes sit 96 mV below ``vdss`` (gain 35.3 dB). We replaced the top
diode by a 1 um PMOS on PBIAS that the feed (half the core current) pushes just into triode, so its VSD follows the
sources' ``vdss``. A 1/0.5 um diode below it runs far above the cascode's density, so its VSG exceeds that of the
cascode and adds the margin (``kown=4``). This device is on a knife edge, because the replica must carry just under
its saturation current at every corner. At 4 um PCAS collapses at ff and 125 C (22.7 dB, ``kown=4 ktn=2 ktw=4u
kbw=3u``), and 0.6 um of
diode width (``kown=4 ktn=2 ktw=6u kbw=0.6u``) gives 66 and 5 mV. The best balance found, 40 and 51 mV, is no better
than the wide-swing cell. The generator adds up to 7.2 uA.

**Wider PMOS cascodes (3).** At ss_rlow_lv and 125 C the window widens from 75 mV (40 um) to 82 mV (80 um) and 86 mV
(160 um, ``kwpc=160u kngpc=16``), but it moves down by 31 and 59 mV. The cascode is close to weak inversion, so its
VSG falls faster than its ``vdss``. With the cell's PCAS the sources gain and the cascodes lose (60 um: 47 and 37 mV,
``kwpc=60u kngpc=6``. 160 um: 67 and 3 mV). The larger folding node also costs phase margin (59.7 deg at ff and
-55 C at 80 um). A wider cascode would need a PCAS that moves down with it, which brings back the problem of try 2.

The best figure is 52 mV on both the sources and the cascodes (try 1). B1 can close on the study deck with nominal
models, with 2 mV to spare and 28 uA more supply, but that rests on a trimmed diode ratio that mismatch has not yet
been checked against.

Gain variation
~~~~~~~~~~~~~~

Peak-to-peak DC gain at tt from -55 to 125 C in 10 C steps (19 temperatures), at every code
(``tt -55:125:10 all`` and ``tt -55:125:10 all kown=1 kgw3=0.9u``):

.. list-table::
   :header-rows: 1

   * - Code
     - Cell PCAS (dB)
     - Generator, 0.9 um (dB)
   * - 0
     - 10.33 (66.38 to 76.71)
     - 10.12
   * - 1
     - 10.53
     - 10.31
   * - 2
     - 10.74
     - 10.51
   * - 3
     - 10.94 (65.99 to 76.93)
     - 10.71
   * - 4
     - 11.15
     - 10.91
   * - 5
     - 11.36
     - 11.12
   * - 6
     - 11.57
     - 11.33
   * - 7
     - 11.79 (65.42 to 77.21)
     - 11.54

The design misses the 3 dB limit by more than 7 dB at every code. The cause is the constant-gm bias itself: it
holds gm by raising the current 2.2 times from -55 to 125 C at tt, and the output resistance of each cascoded side
falls with the square of the current. Even with fixed currents the gain moves 4.3 dB (``fcgb.sp``, above), so no
PCAS generator can close this. A bias that holds the current, or a gain that does not rest on cascoded output
resistance, is needed for this row.

Not run
~~~~~~~

The list below is of this study's runs. The signoff benches (loop with its probe, tempco, offset, noise and step)
have since run on the study's sizes as the product cell at every corner and code, in ``doc/fcota_sg13g2.rst``.

- Codes other than the chosen one at the corners other than tt, and the gain variation at corners other than tt.
- Mismatch, offset and noise. The signoff loop bench with its Tian probe (the figures here are from the study's
  1e12 H loop).
- The step response and the booster doublet.
- Output levels other than VDD/2, and the crossings that the signoff corners leave out.
- Mismatch of the PMOS headroom remedies, and the remedies on the product cell.
