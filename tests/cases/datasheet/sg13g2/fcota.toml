# The kit, corners and step rows of signoff/fcota_sg13g2.toml with its included limits, as the cut step run of this
# folder holds them.

kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 27
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = 27
res = "bcs"
cap = "bcs"

# ROWS
[[spec]]
name = "settling_time"
figure = "step.settling_ns"
cell = "fcota"
max = 1000
unit = "ns"
about = "settling of the unity-gain buffer to 0.1 % of a 10 mV step, 2 pF load, longest over the trim codes"
at = {temp = [-55, 27, 125]}

[[spec]]
name = "overshoot"
figure = "step.overshoot_pct"
cell = "fcota"
max = 15
unit = "%"
about = "peak of the 10 mV step response over its final value, in % of the step, largest over the trim codes"
at = {temp = [-55, 27, 125]}
