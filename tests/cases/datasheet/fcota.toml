# The corners and rows of signoff/fcota.toml with its included limits, as the cut runs of this folder hold them.

kit = "sky130"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "ss_rlow"
process = "ss"
vdd = 1.98
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "ff_rhigh"
process = "ff"
vdd = 1.62
temp = 27
res = "high"
cap = "high"

# BINDING ROWS
[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
cell = "fcota"
min = 60
unit = "dB"
about = "open-loop gain from the loop probe, 2 pF load, worst over the trim codes"
at = {temp = [-55, 27, 125]}

[[spec]]
name = "gain_variation"
figure = "tempco.gain_var_db"
cell = "fcota"
max = 3
unit = "dB"
about = "peak-to-peak DC gain from -55 to 125 C"
corners = ["tt"]
reason = "the specification holds the gain variation at typical"

[[spec]]
name = "ugf"
figure = "loop.ugf_mhz"
cell = "fcota"
min = 10
unit = "MHz"
about = "unity-gain frequency of the loop gain, 2 pF load, worst over the trim codes"
at = {temp = [-55, 27, 125]}

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
cell = "fcota"
min = 60
unit = "deg"
about = "phase margin by a loop probe in unity-gain feedback, 2 pF load, worst over the trim codes"
at = {temp = [-55, 27, 125]}

[[spec]]
name = "supply_current"
figure = "loop.idd_ua"
cell = "fcota"
max = 200
unit = "uA"
about = "total current from VDD with the bias, largest over the trim codes"
at = {temp = [-55, 27, 125]}

[[spec]]
name = "bias_gm_spread"
figure = "bias.gm_spread_pct"
cell = "cgmbias"
max = 10
unit = "%"
about = "peak-to-peak gm of the bias replica from -55 to 125 C at the chosen trim code"

[[spec]]
name = "bias_gm_spread_mc"
figure = "bias.gm_spread_pct"
cell = "cgmbias"
max = 10
unit = "%"
about = "the same, for each mismatch sample trimmed on its own"
samples = 30

[[spec]]
name = "startup"
figure = "startup.start_ratio"
cell = "cgmbias"
min = 0.95
about = "bias current 50 us after a 5 us supply ramp from 0 V, over its operating-point value"
at = {temp = [-55, 27, 125]}

# STRETCH ROWS
[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
cell = "fcota"
max = 2
unit = "mV"
about = "input offset of the unity-gain buffer, sigma over mismatch samples"
samples = 30
statistic = "sigma"
stretch = true

[[spec]]
name = "gain_225c"
figure = "loop.dc_gain_db"
cell = "fcota"
min = 55
unit = "dB"
about = "open-loop gain at 225 C, beyond the model range"
at = {temp = [225]}
corners = ["tt"]
reason = "the specification asks for this row at typical only"
stretch = true

[[spec]]
name = "input_noise_1k"
figure = "noise.vn_1k_nv"
cell = "fcota"
unit = "nV/rtHz"
about = "input-referred noise density at 1 kHz by .noise"
corners = ["tt"]
reason = "the specification asks for the figure at typical, with no bound"
stretch = true

[[spec]]
name = "area"
figure = "fcota.area_um2"
max = 20000
unit = "um2"
about = "layout area of the OTA with its bias"
stretch = true

# OWN CORNER
# Slow devices with low resistors at the low supply, where the headroom of the core is smallest.
[[corner]]
name = "ss_rlow_lv"
process = "ss"
vdd = 1.62
temp = 27
res = "low"
cap = "low"

# OWN ROWS
[[spec]]
name = "bias_gm_spread_cardtc"
figure = "biascard.gm_spread_pct"
cell = "cgmbias"
max = 10
unit = "%"
about = "bias gm spread at the code trimmed on simulated TCs, with the model-card TC of res_xhigh_po restored"

