# The loosened SG13G2 specification with a booster and an offset target, for the small tables of tests/cases/lut.
block = "fcota"
vdd = 1.2
load_pf = 2.0
common_mode = 0.5           # input common mode, fraction of VDD
temperatures = [-55, 27, 125]
corners = ["tt", "ss", "ff", "ss_rlow", "ff_rhigh", "ss_rlow_lv"]
trim_code = 7               # the code chosen in simulation at every corner

[targets]
ugf_mhz = 14.0              # limit 10 MHz, at the worst corner and temperature
dc_gain_db = 59.0           # limit 60 dB, at the worst corner and temperature
fold_pole_ratio = 2.5       # folding-node pole over the unity-gain frequency
rout_ratio = 3.0            # NMOS-side over PMOS-side output resistance at tt, 27 C, since the booster makes
                            # the PMOS side set it
gain_var_db = 20.0          # limit 3 dB, DC gain at tt from -55 to 125 C, peak to peak
current_ua = [45.0, 105.0]  # whole OTA with its bias at tt, 27 C; limit 200 uA at the worst corner
compliance_v = 0.02         # VDS - VDSAT of every current source and cascode
offset_mv = 0.57            # input-referred offset sigma at tt, 27 C, under the 0.58 mV of the mirror as chosen,
                            # which at L = 4 um cannot grow on the small tables

[choices]
lengths = [0.5, 1.0, 2.0, 4.0]
input_gmid = [26.0, 24.0, 22.0, 20.0, 18.0, 16.0]
input_max_w = 200.0         # um
cascode_gmid = [8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 22.0, 24.0, 26.0]
source_over_tail = 0.75     # current of each PMOS source over the tail current, so that each cascode
                            # carries the core current
junction_ff_per_um = 0.5    # drain junction per um of width, which the tables leave out
booster = true              # common-source NMOS booster on the output cascode, no cascode on the diode side

[levels]                    # first estimates of the sizer, V
input_vds = 0.7             # VDS and VSB at which the input pair's gm/ID is read
input_vsb = 0.3
tail = 0.3                  # tail node, first estimate
fold_drop = 0.25            # VDD over the folding nodes while the input pair is sized
fold_start = 0.25           # VDD over the folding nodes, first estimate of the figures and predictions
tail_drop = 0.35            # input common mode over the tail node, first estimate of the figures
cascode_vds = 0.3           # VDS and VSB at which the cascodes' gm/ID is read
cascode_vsb = 0.15
pcascode_vsb = 0.25         # VDD over the folding nodes, first estimate of the PMOS cascode's margins
mirror_vds = 0.25           # VDS at which the NMOS mirror's gm/ID and gate are read
mirror_drain = 0.25         # drains of the NMOS mirror, first estimate
