# python3 -m empsize verify fcota --corners tt,ss,ff --mc 30 --seed 7 --jobs 5

fcota on sky130A, extracted layout: corners tt, ss, ff, 30 samples, seed 7

signoff's table of signoff sim signoff/fcota.toml loop tempco offset noise --out build/verify/ota --corner tt,ss,ff --samples 30 --seed 7 --at cload=2p -j 5

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain from the loop probe, 2 pF load, worst over the trim codes | at least 60 | 71.801 | dB | ss cload=2p temp=-55 | 71.801 | 74.605 | met |
| peak-to-peak DC gain from -55 to 125 C | at most 3 | 1.4421 | dB | ss cload=2p | 1.1725 | 1.4421 | met |
| unity-gain frequency of the loop gain, 2 pF load, worst over the trim codes | at least 10 | 12.312 | MHz | ss cload=2p temp=-55 | 12.312 | 18.449 | met |
| phase margin by a loop probe in unity-gain feedback, 2 pF load, worst over the trim codes | at least 60 | 75.445 | deg | ff cload=2p temp=-55 | 75.445 | 76.817 | met |
| total current from VDD with the bias, largest over the trim codes | at most 200 | 79.267 | uA | ff cload=2p temp=125 | 35.766 | 79.267 | met |
| input offset of the unity-gain buffer, sigma over mismatch samples | at most 2 | 2.6186 | mV | ss cload=2p, sigma of 30 samples | 2.3151 | 2.6186 | missed (stretch) |
| open-loop gain at 225 C, beyond the model range | at least 55 | 68.208 | dB | ss cload=2p temp=225 | 68.208 | 71.402 | met (stretch) |
| input-referred noise density at 1 kHz by .noise | no limit | 532.48 | nV/rtHz | tt cload=2p | 498.25 | 569.86 | measured (stretch) |

signoff's table of signoff sim signoff/fcota.toml bias startup biascard --out build/verify/bias --corner tt,ss,ff --samples 30 --seed 7 -j 5

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak-to-peak gm of the bias replica from -55 to 125 C at the chosen trim code | at most 10 | 3.4396 | % | ff | 1.106 | 3.4396 | met |
| the same, for each mismatch sample trimmed on its own | at most 10 |  | % |  |  |  | not measured |
| bias current 50 us after a 5 us supply ramp from 0 V, over its operating-point value | at least 0.95 | 0.99954 |  | ss temp=125 | 0.99954 | 1 | met |
| bias gm spread at the code trimmed on simulated TCs, with the model-card TC of res_xhigh_po restored | at most 10 | 7.9367 | % | ss | 3.5537 | 7.9367 | met |

unmet at these corners, as signoff judged them
| row | kind | worst | unit | where | limit | status |
|---|---|---|---|---|---|---|
| offset_sigma | stretch | 2.6186 | mV | ss cload=2p, sigma of 30 samples | at most 2 | missed (stretch) |
| bias_gm_spread_mc | binding |  | % |  | at most 10 | not measured |

signoff/pending
fcota_sg13g2:rebuilt            the SG13G2 views are not emitted yet
fcota_sg13g2:spec:*             the SG13G2 sizing and benches are not built yet
fcota_sg13g2:faults:*           each fault is added with the part that it tests
empsize:layout:fcota_sg13g2     the SG13G2 layout from the SG13_dev PCells is the next release
empsize:stretch:offset_sigma    the stretch row offset_sigma misses: 3.17 mV against at most 2 mV, sigma of 30 samples at tt in signoff run signoff/fcota.toml; the NMOS mirror of 4.44/0.5 um holds most of it
empsize:api                     the API sizes fcota on SKY130 (FoldedCascode(kit=Kit("sky130A"), vdd=1.8).size(spec)), places the trim (empsize.trim.trim(Kit("sky130A"), 3)) and verifies (empsize.verify.verify(Kit("sky130A"), ...)); the block objects take no emit, verify or trim step yet, and SG13G2 is not built
empsize:crossings:fcota_sg13g2  the SG13G2 crossings are not run yet
miller:*                        the two-stage Miller OTA is the next release
fdfcota:*                       the fully differential folded cascode with switched-capacitor CMFB and CDS is the next release

prediction check at tt, 27 C (* misses the operating point by more than 20%)
| device | quantity | predicted | operating point | miss |
|---|---|---|---|---|
| MT | id | 1.805e-05 | 1.907e-05 | -5.4% |
| MT | gm | 0.0003552 | 0.0003775 | -5.9% |
| M1 | id | 9.917e-06 | 9.544e-06 | +3.9% |
| M1 | gm | 0.0002383 | 0.0002329 | +2.3% |
| M2 | id | 9.917e-06 | 9.537e-06 | +4.0% |
| M2 | gm | 0.0002383 | 0.0002328 | +2.4% |
| MP1 | id | 2.196e-05 | 1.943e-05 | +13.0% |
| MP1 | gm | 0.0002808 | 0.0002566 | +9.4% |
| MP2 | id | 2.196e-05 | 1.943e-05 | +13.0% |
| MP2 | gm | 0.0002808 | 0.0002566 | +9.4% |
| MCP1 | id | 9.917e-06 | 9.909e-06 | +0.1% |
| MCP1 | gm | 0.0001602 | 0.0001598 | +0.2% |
| MCP2 | id | 9.917e-06 | 9.913e-06 | +0.0% |
| MCP2 | gm | 0.0001602 | 0.0001596 | +0.4% |
| MCN1 | id | 9.917e-06 | 9.89e-06 | +0.3% |
| MCN1 | gm | 0.0001974 | 0.0002002 | -1.4% |
| MCN2 | id | 9.917e-06 | 9.895e-06 | +0.2% |
| MCN2 | gm | 0.0001975 | 0.0002004 | -1.4% |
| MN1 | id | 9.917e-06 | 9.89e-06 | +0.3% |
| MN1 | gm | 0.000157 | 0.0001543 | +1.7% |
| MN2 | id | 9.917e-06 | 9.895e-06 | +0.2% |
| MN2 | gm | 0.000157 | 0.0001544 | +1.7% |
| BIAS.M1 | id | 4.708e-06 | 4.957e-06 | -5.0% |
| BIAS.M1 | gm | 9.188e-05 | 9.748e-05 | -5.7% |
| BIAS.M2 | id | 5.21e-06 | 4.954e-06 | +5.2% |
| BIAS.M2 | gm | 0.0001155 | 0.000112 | +3.1% |
| BIAS.M3 | id | 5.592e-06 | 4.954e-06 | +12.9% |
| BIAS.M3 | gm | 7.149e-05 | 6.551e-05 | +9.1% |
| BIAS.M4 | id | 5.598e-06 | 4.957e-06 | +12.9% |
| BIAS.M4 | gm | 7.156e-05 | 6.555e-05 | +9.2% |
| BIAS.MC1 | id | 2.784e-06 | 2.469e-06 | +12.8% |
| BIAS.MC1 | gm | 3.561e-05 | 3.266e-05 | +9.0% |
| BIAS.MC2 | id | 2.948e-06 | 2.469e-06 | +19.4% |
| BIAS.MC2 | gm | 1.591e-05 | 1.304e-05 | +22.0% * |
| BIAS.MC3 | id | 2.302e-06 | 2.292e-06 | +0.4% |
| BIAS.MC3 | gm | 4.513e-05 | 4.495e-05 | +0.4% |
| BIAS.MC4 | id | 1.589e-06 | 2.292e-06 | -30.7% * |
| BIAS.MC4 | gm | 9.23e-06 | 1.109e-05 | -16.8% |
