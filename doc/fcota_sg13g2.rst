fcota on SG13G2: folded cascode with a boosted output cascode
=============================================================

Design
------

The SG13G2 fcota is the folded cascode of ``doc/fcota.rst`` with its NMOS output cascode gain-boosted, the remedy
that ``doc/fcota_sg13g2_remedies.rst`` recommends. An NMOS input pair M1/M2 on the tail MT feeds the folding nodes
FN and FP, which the PMOS sources MP1/MP2 pull up. The PMOS cascodes MCP1/MCP2 carry the difference to the NMOS
mirror MN1/MN2. MCP1 drains straight onto the diode MN1 (node X), so the diode side has no cascode. The output
cascode MCN2 takes its gate from the booster MB, a common-source NMOS whose gate senses the output mirror drain Y2
and whose drain G2 is loaded by the PMOS current source MBL on PBIAS. Every gate comes from the SG13G2 cgmbias
(``doc/cgmbias_sg13g2.rst``), which is the instance BIAS inside fcota. NCAS of the cell serves its start-up alone.

The design point ``designs/ihp-sg13g2/fcota.toml`` holds the sizes of the study deck
``benches/study/fcota_sg13g2/fcgb_bias.sp`` at its defaults, and carries ``booster = true``. It was not written by
the sizer, whose SG13G2 run still stops at the cascode compliance (``doc/fcota_sg13g2_sizing.rst``). A design file
without the key is the plain folded cascode, so the SKY130 design and its views are unchanged.

Every current is a copy of the bias core current, 5.1 uA at tt and 27 degC in the study. The tail is four copies of the core
device M1 and each PMOS source six fingers of the mirror device M3, three times the core current, so each cascode
branch carries the core current.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V
   * - INP, INN
     - input
     - differential input, common mode at VDD/2
   * - OUT
     - output
     - single-ended output, 2 pF load
   * - TRIM0, TRIM1, TRIM2
     - input
     - trim code of the bias, tied to VDD or VSS

.. list-table:: Devices of the OTA (sg13_lv_nmos and sg13_lv_pmos, W is the total width)
   :header-rows: 1

   * - Device
     - Role
     - W/L (um)
     - nf
     - Drain, gate, source
   * - MT
     - tail, 4 x M1 of cgmbias
     - 16/1
     - 4
     - TAIL, NBIAS, VSS
   * - M1, M2
     - input pair
     - 80/2
     - 4
     - FN, INP, TAIL and FP, INN, TAIL
   * - MP1, MP2
     - PMOS sources, 6 fingers of M3
     - 30/1
     - 6
     - FN and FP, PBIAS, VDD
   * - MCP1, MCP2
     - PMOS cascodes
     - 40/0.5
     - 4
     - X, PCAS, FN and OUT, PCAS, FP
   * - MCN2
     - NMOS output cascode
     - 16/1
     - 2
     - OUT, G2, Y2
   * - MN1, MN2
     - NMOS mirror, MN1 the diode
     - 12/2
     - 2
     - X, X, VSS and Y2, X, VSS
   * - MB
     - booster
     - 6/2
     - 1
     - G2, Y2, VSS
   * - MBL
     - booster load, 1 finger of M3
     - 5/1
     - 1
     - G2, PBIAS, VDD

The booster
-----------

MB and MCN2 form a loop that holds Y2 where MB carries the current of MBL. Any change of OUT that reaches Y2 is
amplified by the booster's gain (gm/gds of MB) onto the gate of MCN2, so the
resistance looking into OUT from the NMOS side is multiplied by that gain. The PMOS side then sets the output
resistance and the DC gain.

MBL is half the core current and MB is half the mirror's width at the mirror's length, so MB runs at the mirror's
current density and its VGS equals that of the diode MN1. Both mirror drains therefore sit at the mirror VGS, and
the mirror copies its current without a systematic error from unequal drain voltages. The output device is then
exactly as far into saturation as the diode. The study found that margin smallest at fast devices and 125 degC
(2 mV at ff_rhigh), where the 12/2 mirror runs in weak inversion (``doc/fcota_sg13g2_remedies.rst``, Headroom).

The two mirror drains match by design, so the systematic offset is small. Without mismatch, the input offset of the
unity-gain buffer (OUT minus INP at code 3) lies between -0.393 mV (ff, 1.32 V, 125 degC) and +0.040 mV (ss_rlow_lv,
1.08 V, -55 degC) over every corner at -55, 27 and 125 degC
(``.venv/bin/python benches/study/fcota_sg13g2/systematic_offset.py``, the offset bench of signoff on the schematic
without its samples). That is a fifth of the 2 mV of the stretch row and under the 0.73 mV sigma of the samples.

Build and benches
-----------------

``python3 -m empsize emit fcota --kit ihp-sg13g2 --out build/ihp-sg13g2/fcota --netlist-only`` (part of ``make
all``) writes the netlist with the bias cell and ``fcota_nodeset.spice``. The nodeset holds every net that a MOS
device touches, G2 and Y2 of the booster included. There is no SG13G2 layout in this release, so ``rows()``
refuses a boosted design and the netlist is the only view (``views/ihp-sg13g2/fcota.spice``).

The benches ``benches/ihp-sg13g2/{loop,tempco,offset,noise,step}.sp`` are short tops over the bodies of
``benches/common/`` that the SKY130 benches use (``doc/fcota.rst``, Benches and Step bench). Each sets the 1.2 V
supply, the 2 pF load, the input common mode at half of VDD and the nodeset of the SG13G2 build. The offset and
noise tops run at code 3, the code that the trim chooses at tt. No body needed a change.

For the datasheet (``doc/datasheet_fcota_sg13g2.rst``), ``benches/ihp-sg13g2/long/{loop,tempco,noise}.sp`` are
tops of the same form over ``benches/common/long/``, which holds the SKY130 long decks of ``benches/long`` without
their kit lines. They are selected by ``-D benches=benches/ihp-sg13g2/long``. The SKY130 long decks are
left as they were. The step body also writes the output of each code with wrdata (``step_N``), which the
datasheet reads, and its printed figures are unchanged.

``signoff/fcota_sg13g2.toml`` holds the cell with ``layout = ""``, so every row of the OTA is judged on the
schematic as the item ROW/schematic and the row itself stands on ``signoff/pending`` until the layout exists. The
project adds two rows of its own from the step bench: the settling time to 0.1 % of a 10 mV step, at most
1000 ns, and the overshoot, at most 15 %, each at every corner and at -55, 27 and 125 degC.

Results
-------

The tables below are written by the command in their first line from the stamped run of ``signoff run -j 2
signoff/fcota_sg13g2.toml``, on the schematic of the design as committed.

.. include:: fcota_sg13g2_results.rst

Every binding row but the gain variation holds on the schematic at every corner and at -55, 27 and 125 degC,
and so do the settling time and the overshoot. The verdict is SIGNOFF OPEN, because every row of fcota waits for
its layout and the gain variation misses:

- The least DC gain is 60.06 dB at ss_rlow_lv and 125 degC, at code 7. The gain falls by 0.3 dB a code there, and
  code 3 gives 61.41 dB, the figure of the study at that point (the run log of that point in ``build/runs/sg13g2_signoff``
  prints the gain of each code). The margin over 60 dB is therefore small at the hot, slow, low-supply corner.
- The gain moves 10.33 dB (code 0) to 11.78 dB (code 7) from -55 to 125 degC at tt, against 3 dB, as design review
  H6 found. The constant-gm bias raises its current about 2.2 times over that range, and the cascoded output
  resistance falls with it. The row stands on ``signoff/pending`` with that reason.
- The longest settling time is 51.6 ns (ss, -55 degC), far inside 1 us, and the largest overshoot 3.6 %
  (ff, -55 degC), where the unity-gain frequency is highest and the phase margin least (66.0 deg).
- The offset is 0.73 mV sigma over 30 samples, inside the 2 mV of the stretch row. At 225 degC the gain is
  39.1 dB, under the stretch row's 55 dB.

Mismatch
--------

CI draws 30 samples. A draw of 300 samples with its own seed ran once outside CI on the schematic at tt. The input
offset has a sigma of 0.659 mV and runs from -2.43 to +1.66 mV, and the worst bias gm spread of the 300 samples is
8.68 %, inside 10 % but close to it.

.. include:: fcota_sg13g2_draw.rst

Crossings
---------

The corners leave out three combinations of devices, passives and supply: slow devices with high passives at
1.32 V, fast devices with low passives at 1.08 V, and fast devices with high passives at 1.32 V. The loop and step
benches ran once at each, outside CI, at -55, 27 and 125 degC and every code, on the schematic. The bias and
start-up benches ran at the same three (``doc/cgmbias_sg13g2.rst``) and hold there.

.. include:: fcota_sg13g2_crossings.rst

Fast devices with low passives at 1.08 V miss the DC gain at 125 degC, 57.9 dB against 60 dB. The constant-gm
current is highest there, and the low supply leaves the PMOS cascodes the least room, so the PMOS side that sets
the gain loses most. It stands on ``signoff/pending`` as ``empsize:crossings:fcota_sg13g2`` until the design is
mended (design review B1 and H6). Every other row holds at the three crossings: the settling time is at most
53.7 ns and the overshoot at most 4.0 % (the same runs).

Verification
------------

``empsize verify fcota --kit ihp-sg13g2 --corners tt,ss,ff --mc 30 --seed 7 --jobs 2`` runs the benches of
``signoff/fcota_sg13g2.toml`` through ``signoff sim`` at the load of ``specs/fcota_sg13g2.toml``, as ``verify`` does
on SKY130 (``doc/fcota.rst``, Verification). The configuration holds no layout for either cell, so the benches run
on the schematic without ``--schematic``, and the line below the report's title says so. The step bench takes the load,
so it runs in the OTA call with loop, tempco, offset and noise, and the bias call holds bias and startup.

The design point holds no predictions, because its sizes are those of the study deck and not the sizer's. The
prediction check therefore fails with that reason in place of an empty table, and the command exits with 1. The
item stands on ``signoff/pending`` as ``empsize:predict:fcota`` (its reason begins with ihp-sg13g2). The probes of the check follow the kit
(``@n.xdut.xmb.nsg13_lv_nmos[gm]`` for the booster MB), so a design point with SG13G2 predictions is checked on the
boosted devices MB and MBL, and a prediction for MCN1, which the boosted schematic does not have, fails.

Note that ``--mc 30`` draws 30 samples at every corner for every bench, the step bench included, so the command as
typed runs each bench 90 times with mismatch.

The report of the command as typed, with ``--jobs 3`` (three ngspice processes), is ``doc/fcota_sg13g2_verify.md``.
It ran on commit 7b3b813, took 18.6 minutes beside other runs and exited with status 1. Every binding row of the
OTA holds at tt, ss and ff except ``gain_variation``, which moves 10.67 dB (ss) to 12.65 dB (ff) from -55 to
125 degC against at most 3 dB, the miss that stands on ``signoff/pending``. It is the binding row that sets the
status, together with the prediction check, which fails because the design point holds no [predicted] entries.
The stretch row ``gain_225c`` misses at every corner (38.05 dB at ff against at least 55 dB), and ``offset_sigma``
holds (0.84 mV at ss). The bias rows hold, ``bias_gm_spread_mc`` with 5.27 % at ff over the 90 samples.

The nominal figures at tt, ss and ff are those of the sign-off run in ``doc/fcota_sg13g2_results.rst`` to the
digits printed there (gain, unity-gain frequency, phase margin and current at each temperature, the gain variation
of 11.78 dB at tt, the settling time of 51.6 ns at ss and -55 degC). The worst DC gain differs (64.85 dB at ss and
125 degC against 60.06 dB), because the sign-off run finds it at ss_rlow_lv, which verify does not run. The
mismatch rows differ as their draws do. The offset sigma at tt is 0.78 mV against 0.73 mV, and the gm spread of
the bias reaches 2.12 % at tt against 1.68 %, and 4.95 % and 5.27 % at ss and ff, where the specification draws
no samples.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted
   * - mirror_ratio_up
     - PMOS sources 120/1 (24 fingers of M3) in place of 30/1
   * - mirror_ratio_down
     - tail 8/1 (2 copies of M1) in place of 16/1
   * - cascode_length_cut
     - PMOS cascodes and NMOS output cascode at L = 0.13 um
   * - booster_off
     - gate of MCN2 on NCAS in place of G2, a plain cascode

Each patch is in ``tests/faults/``, and signoff's copy runs ``make all`` after it. What caught each fault is the
last table of the results.
