# cgmbias on SG13G2: first design point

The SG13G2 cell is the beta-multiplier of `doc/cgmbias.rst` at 1.2 V (1.08 to 1.32 V), built from `sg13_lv_nmos` and `sg13_lv_pmos`. Rb is a string of `rppd` and `rhigh`. Seven binary units of each material (bits of 1, 2 and 4 units) are shorted by NMOS switches, and a fixed part of four `rppd` segments sits below them. The topology, port list, start-up circuit and cascode generator are those of SKY130. The design point is `designs/ihp-sg13g2/cgmbias.toml`.

We started from the SKY130 point scaled to the SG13G2 supply and devices, then chose the core by the core-length study, the string by `empsize trim`, and the cascode generator by the headroom study below.

## Devices

Widths are totals.

| Device | Role | W/L (um) | ng | Nets |
| --- | --- | --- | --- | --- |
| M1 | core diode | 4/1 | 1 | NBIAS NBIAS VSS |
| M2 | core, K = 4 | 16/1 | 4 | PBIAS NBIAS RS |
| M3, M4 | PMOS mirror | 10/1 | 2 | PBIAS or NBIAS, PBIAS, VDD |
| MSX0 to MSX2, MSH0 to MSH2 | trim switches | 48/0.13 | 8 | across the units of bit k |
| MI0N to MI2P | trim inverters | 0.5/0.13 and 1/0.13 | 1 | TRIMBk, TRIMk |
| MS1 | start-up injector | 0.3/1 | 1 | PBIAS SU VSS |
| MS2 | start-up sense | 1/0.5 | 1 | SU NBIAS VSS |
| MS3, MS4 | start-up pull-ups | 0.3/20 | 1 | VDD to SU in series, gate NCAS |
| MC1, MC2 | NCAS source and diode | 5/1, 0.45/2 | 1 | NCAS |
| MC3, MC4 | PCAS source and diode | 2/1, 0.8/1 | 1 | PCAS |

| Resistor | Material | W x L (um) | R at 25 degC (ohm) |
| --- | --- | --- | --- |
| RX0 to RX6 | `rhigh` unit | 2 x 1.245 | 966.3 |
| RH0 to RH6 | `rppd` unit | 2 x 7.21 | 966.5 |
| RH7 to RH10 | `rppd` fixed part | 1 x 4.57 | 1243.8 |

Rb is 11.72 kohm at tt and 27 degC at every code.

## Netlist

Every instance takes the parameters of the SG13_dev PCells and of the KLayout LVS deck, as the xschem symbols of the kit write them. A MOS device has `w` and `l` in micrometres and `ng` for its fingers, and a resistor has `w` and `l` in metres and its bends `b`:

```
XM2 PBIAS NBIAS RS VSS sg13_lv_nmos w=16u l=1u ng=4
XRX0 RS RXB1 VSS rhigh w=2e-6 l=1.245e-6 b=0
```

The form is set in the `[netlist]` section of `empsize/kits/ihp-sg13g2.toml`, and the SKY130 netlist is unchanged (`make views` leaves `views/` as committed). Every unit is drawn straight (b = 0). The netlist is written by

```
python3 -m empsize emit cgmbias --kit ihp-sg13g2 --out build/cgmbias_sg13g2 --netlist-only
```

A layout on SG13G2 belongs to the next release, so `emit` without `--netlist-only` stops with a one-line error on this kit.

## Choice of the core

With an ideal 10 kohm Rb the gm of the SG13G2 core falls with temperature at every size, unlike SKY130, where it rises. The drift grows with L at a constant W/L and with a smaller W/L.

`python3 -m empsize.study core-length --kit ihp-sg13g2 --jobs 2 --sizes 2/0.5,4/1,8/2,2/1,4/2,1/1` (tt, 1.2 V):

| M1 W/L (um) | gm -55 degC (uS) | gm 25 degC (uS) | gm 125 degC (uS) | drift (%) |
| --- | --- | --- | --- | --- |
| 2/0.5 | 118.21 | 115.74 | 110.79 | -6.41 |
| 4/1 | 121.51 | 117.24 | 111.05 | -8.92 |
| 8/2 | 122.59 | 117.40 | 110.71 | -10.12 |
| 2/1 | 108.95 | 104.40 | 98.33 | -10.17 |
| 4/2 | 110.40 | 105.15 | 98.90 | -10.94 |
| 1/1 | 98.10 | 93.30 | 87.40 | -11.47 |

A falling gm asks for an Rb with a negative TC. `rhigh` has -2256 ppm/K against about +130 ppm/K for `rppd`, so any of these drifts is reached with a `rhigh` share of 20 to 40 %, and the core was chosen for area and matching rather than for its drift. We took 4/1 (M2 16/1), the middle of the sweep. Its mismatch has not been simulated yet.

## First sizing

`python3 -m empsize.study first-sizing --kit ihp-sg13g2` gives Rb = 10.00 kohm from equation 2.6 for 100 uS, 117.24 uS from the core with that ideal Rb at tt and 25 degC, and Rb = 11.724 kohm corrected to 100 uS. The string holds 11.72 kohm.

## Resistor units and trim

`python3 -m empsize.study resistor-tc --kit ihp-sg13g2` (tt, one unit at 10 mV):

| Resistor | W x L (um) | -55 degC | 25 degC | 125 degC | mean TC |
| --- | --- | --- | --- | --- | --- |
| `rppd` fixed part | 1 x 4.57 | 1236.4 | 1243.8 | 1261.7 | +113 ppm/K |
| `rppd` unit | 2 x 7.21 | 959.0 | 966.5 | 982.6 | +136 ppm/K |
| `rhigh` unit | 2 x 1.245 | 1156.9 | 966.3 | 764.5 | -2256 ppm/K |

Both resistors are `r3_cmc` devices through OSDI, so ngspice applies their model TCs and no card TC is lost (the card table of `empsize trim` is empty). Unlike `res_xhigh_po` on SKY130, the simulated and the card TCs are the same.

The range was placed by

```
python3 -m empsize trim cgmbias --kit ihp-sg13g2 --bits 3 --jobs 2
```

which puts a unit at 8.21 % of Rb (963 ohm), so the `rhigh` share runs from 0 at code 0 to 57.5 % at code 7. It draws the units equal at 27 degC. We lengthened the `rppd` unit by one grid step beyond the trim's 7.185 um so that the two units are equal at 25 degC (966.5 against 966.3 ohm). The grid step of `rhigh` is 3.5 ohm, so `rppd` carries the fine match. With the committed string the trim reports:

| corner | optimum share | chosen code | gm spread (%) | Rb 27 degC over codes (%) |
| --- | --- | --- | --- | --- |
| tt | 29.50 % | 4 | 1.64 | 0.29 |
| ss | 20.36 % | 2 | 1.79 | 6.66 |
| ff | 37.06 % | 5 | 1.77 | 9.54 |
| ss_rlow | 30.30 % | 4 | 1.47 | 9.54 |
| ff_rhigh | 28.79 % | 4 | 1.84 | 6.66 |
| ss_rlow_lv | 22.46 % | 3 | 1.41 | 9.54 |

The simulated choice lies inside the range at every corner, with at least two codes to spare, and the placement reproduces the committed string within one unit.

Note that Rb holds its value over the codes at typical resistors alone. The `wcs` and `bcs` corners move `rhigh` by 25 % and `rppd` by 10 %, so at those corners the codes move Rb by 6.7 to 9.5 %, and the bias gm moves with it. No sizing can remove that, so `empsize/kits/ihp-sg13g2.toml` limits Rb over the codes to 1 % at `tt` only (`[trim] rb_corners`). On SKY130 the limit still applies at every corner.

## Trim switches

Three switches are closed at any code. Each was simulated with its gate at VDD, its source at 0.12 V (above RS at the hot slow corner) and 1 mV across it. Rb is the least over the codes at that corner and temperature, which is code 7 when hot.

| corner | T (degC) | one switch (ohm) | least Rb (ohm) | three switches over Rb |
| --- | --- | --- | --- | --- |
| ss_rlow_lv | 125 | 24.5 | 8692 | 0.84 % |
| ss | 125 | 24.5 | 12104 | 0.61 % |
| tt | 27 | 14.4 | 11710 | 0.37 % |

The worst row, slow devices at 1.08 V and 125 degC with low resistors, is held below 1 % by `test_switch_resistance_under_one_percent_of_rb` in `tests/test_cgmbias_sg13g2.py`. The other rows came from the same deck at their corners. The first cut, 32/0.13, gave 1.31 % there.

## Headroom

At 1.08 V and -55 degC (ss) the core holds the diode M3 (0.491 V), the saturation voltage of M2 (0.083 V) and RS (0.046 V), 0.62 V in all, so M2 keeps 460 mV over VDSAT.

`python3 -m empsize.study headroom --kit ihp-sg13g2 --jobs 2` runs one `.op` of the schematic at code 7 for each point. Code 7 carries the most `rhigh`, so Rb is least and the current largest when hot. VDSAT is the model's `vdss`, the quantity the transistor tables hold. The command prints FAIL and exits with status 1 below 50 mV (design review T3).

| Device | ss_rlow_lv, 125 degC | ff_rhigh, -55 degC | ss, -55 degC |
| --- | --- | --- | --- |
| M1 | 379 / 212 / 167 | 290 / 98 / 192 | 371 / 95 / 276 |
| M2 | 447 / 161 / 285 | 627 / 85 / 543 | 543 / 83 / 460 |
| M3 | 525 / 222 / 303 | 402 / 103 / 299 | 491 / 100 / 390 |
| M4 | 701 / 222 / 479 | 790 / 103 / 688 | 709 / 100 / 609 |
| MC1 | 335 / 222 / 114 | 679 / 103 / 576 | 581 / 100 / 480 |
| MC2 | 745 / 445 / 299 | 401 / 167 / 234 | 499 / 162 / 337 |
| MC3 | 292 / 206 / 86 | 565 / 95 / 470 | 494 / 91 / 403 |
| MC4 | 788 / 382 / 405 | 515 / 170 / 345 | 586 / 152 / 435 |

Each entry is VDS / VDSAT / margin in mV. The least margin is 86 mV (MC3 at ss_rlow_lv and 125 degC).

The cascode generator set the diode widths. With the SKY130 shapes scaled down (MC2 0.3/2, MC4 0.6/2) PCAS fell to 0.109 V at ss_rlow_lv and 125 degC, which left MC3 at -96 mV, and MC1 kept only 8 mV. We widened the diodes until the hot margins passed with some room:

| MC2 | MC4 | MC1 margin (mV) | MC3 margin (mV) | NCAS - NBIAS, ff_rhigh -55 degC (V) | PBIAS - PCAS, ff_rhigh -55 degC (V) |
| --- | --- | --- | --- | --- | --- |
| 0.3/2 | 0.6/2 | 8 | -96 | 0.163 | 0.235 |
| 0.5/2 | 1/1 | 177 | 157 | 0.107 | 0.100 |
| 0.3/2 | 0.5/1 | 42 | 23 | 0.147 | 0.157 |
| 0.45/2 | 0.8/1 | 114 | 86 | 0.111 | 0.114 |

Every row ran at code 7. The first row had the first string (about 10.3 kohm in units of 300 ohm), the next two had 11.7 kohm in units of 600 ohm before the trim placed the string, and the last is the committed point.

## Operating points

`python3 -m empsize.study bias-points --kit ihp-sg13g2 --jobs 2`, schematic at code 7, volts:

| corner | T (degC) | VDD | RS | NBIAS | PBIAS | NCAS | PCAS | NCAS - NBIAS | PBIAS - PCAS | IDD (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -55 | 1.20 | 0.054 | 0.340 | 0.740 | 0.475 | 0.616 | +0.134 | +0.124 | 12.63 |
| tt | 27 | 1.20 | 0.077 | 0.325 | 0.739 | 0.530 | 0.555 | +0.205 | +0.183 | 19.96 |
| tt | 125 | 1.20 | 0.113 | 0.320 | 0.741 | 0.654 | 0.471 | +0.333 | +0.270 | 32.70 |
| ss | -55 | 1.08 | 0.046 | 0.371 | 0.589 | 0.499 | 0.494 | +0.129 | +0.096 | 8.82 |
| ss | 27 | 1.08 | 0.067 | 0.351 | 0.592 | 0.543 | 0.443 | +0.192 | +0.149 | 14.44 |
| ss | 125 | 1.08 | 0.100 | 0.339 | 0.600 | 0.646 | 0.372 | +0.307 | +0.228 | 24.35 |
| ff | -55 | 1.32 | 0.061 | 0.313 | 0.890 | 0.455 | 0.735 | +0.142 | +0.155 | 18.11 |
| ff | 27 | 1.32 | 0.087 | 0.304 | 0.884 | 0.525 | 0.664 | +0.221 | +0.220 | 27.76 |
| ff | 125 | 1.32 | 0.126 | 0.308 | 0.880 | 0.675 | 0.563 | +0.366 | +0.317 | 44.48 |
| ss_rlow | -55 | 1.32 | 0.057 | 0.395 | 0.800 | 0.557 | 0.664 | +0.162 | +0.136 | 16.08 |
| ss_rlow | 27 | 1.32 | 0.082 | 0.386 | 0.791 | 0.628 | 0.590 | +0.242 | +0.201 | 25.39 |
| ss_rlow | 125 | 1.32 | 0.121 | 0.391 | 0.783 | 0.779 | 0.485 | +0.388 | +0.298 | 41.39 |
| ff_rhigh | -55 | 1.08 | 0.051 | 0.290 | 0.678 | 0.401 | 0.565 | +0.111 | +0.114 | 10.33 |
| ff_rhigh | 27 | 1.08 | 0.073 | 0.270 | 0.683 | 0.445 | 0.515 | +0.175 | +0.168 | 16.33 |
| ff_rhigh | 125 | 1.08 | 0.107 | 0.259 | 0.694 | 0.548 | 0.447 | +0.290 | +0.247 | 26.94 |
| ss_rlow_lv | -55 | 1.08 | 0.050 | 0.389 | 0.568 | 0.541 | 0.455 | +0.152 | +0.113 | 13.62 |
| ss_rlow_lv | 27 | 1.08 | 0.073 | 0.377 | 0.561 | 0.605 | 0.388 | +0.228 | +0.173 | 21.97 |
| ss_rlow_lv | 125 | 1.08 | 0.109 | 0.379 | 0.555 | 0.745 | 0.292 | +0.366 | +0.263 | 36.54 |

The operating points of the cell start from the `[bias_start]` levels of the kit, because the SKY130 levels (PBIAS 1.25 V below VDD) lie outside a 1.08 V supply.

## Start-up

`benches/startup.sp` names a SKY130 replica, so it was not run on SG13G2 as committed. A copy with the replica as `sg13_lv_nmos` 4/1, the cell's own nodeset and code 4 gave a start ratio of 1.000 (0.9999 at ff_rhigh and -55 degC) at ss, ff_rhigh, ss_rlow_lv and tt, each at -55 and 125 degC, with replica currents of 4.95 to 13.75 uA. That copy was run outside the project and is not a gate.

## Open points

- The cascode gates sit close to NBIAS and PBIAS when cold. NCAS - NBIAS and PBIAS - PCAS are 0.11 V at ff_rhigh and -55 degC, and the fcota sizing on SG13G2 must check its cascodes against these levels. Larger separations cost the hot margins of MC1 and MC3 (third row of the sizing table), so a generator whose level tracks temperature less may be needed.
- `benches/bias.sp` and `benches/startup.sp` hold SKY130 replica lines. SG13G2 needs its own replica before the bias and startup rows can run on this cell.
- The mismatch of the 4/1 core has not been simulated.
- `empsize trim` matches the units at 27 degC, while the issue asks for 25 degC. The committed `rppd` unit is one grid step longer than the trim's, which moves Rb at tt by 0.29 % over the codes.
- The codes move Rb, and so the bias gm, by up to 9.5 % at the `wcs` and `bcs` corners (trim section).
- The layout is not drawn.
