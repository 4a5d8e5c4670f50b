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

where ``POINTS`` is a comma list of ``ss125``, ``tt27``, ``ss-55``, ``ff-55``, ``ff125``, ``ssl125`` (ss_rlow_lv),
``ffh-55`` (ff_rhigh) and ``ssr-55`` (ss_rlow). The runner adds the kit's model lines, VDD of the corner and the
temperature, applies the ``.param`` overrides after the deck, and prints the DC gain, UGF, phase margin, the current
from VDD and, for each device, gm/ID, gm/gds, VDS, ``vdss`` and VDS - ``vdss`` (through ``Kit.probe``). It runs four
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
and the phase margin 62.6 to 66.5 deg over ss -55 C, ff -55 C, ff 125 C, ss_rlow_lv 125 C, ff_rhigh -55 C and
ss_rlow -55 C. The lowest margin (62.6 deg at ss -55 C) is at the highest UGF, where the booster's own pole comes
closest.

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
15.9 MHz and 62.6 deg or more at every point that ran, and draws 37.5 uA plus the bias cell and its replica branches,
well inside 200 uA. It keeps the topology and the sizer's folded-cascode model, with one booster stage to add.

The next step is to replace the ideal bias in ``fcgb.sp`` by the SG13G2 cgmbias at code 7, with an NCAS for the
diode-side cascode that tracks the mirror VGS, and to check the booster doublet in a step response at all six
corners and three temperatures. The UGF at -55 C (30 MHz) can be trimmed by a lower tail current, which also raises
the phase margin there.
