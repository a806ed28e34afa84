# Cases of the logic bench (scripts/logic_bench.py). Each derives its parameters from a base file
# of tests/cases and runs one scenario of bench/logic_tb.sv with a fixed noise seed.

[[case]]
name = "normal_vcm0p2"
base = "params_typical_vcm0p2.txt"
run = "normal"
seed = 11

[[case]]
name = "normal_vcm0p6"
base = "params_typical_vcm0p6.txt"
run = "normal"
seed = 12
trace = true

[[case]]
name = "normal_vcm1p0"
base = "params_typical_vcm1p0.txt"
run = "normal"
seed = 13

# noise, jitter and the latch's metastable coin all off, so the bench can find every edge itself
[[case]]
name = "centring_exact"
base = "params_typical_vcm0p6.txt"
run = "centring"
seed = 14
set = { noise_rms = 0.0, jitter_rms = 0.0, latch_tau = 1e-15 }

[[case]]
name = "trim_beyond_range"
base = "params_typical_vcm0p6.txt"
run = "trim_beyond"
seed = 15
offset_beyond = "mid_e"

[[case]]
name = "closed_eye"
base = "params_typical_vcm0p6.txt"
run = "closed_eye"
seed = 16
eye_height = 0.012

[[case]]
name = "stuck_idle"
base = "params_typical_vcm0p6.txt"
run = "stuck_idle"
seed = 17
set = { tx_stuck_idle = 1 }

[[case]]
name = "reset_midway"
base = "params_typical_vcm0p6.txt"
run = "reset_midway"
seed = 18

[[case]]
name = "symbol_order"
base = "params_typical_vcm0p6.txt"
run = "symbol_order"
seed = 19

[[case]]
name = "obs_densities"
base = "params_typical_vcm0p6.txt"
run = "densities"
seed = 20

[[case]]
name = "outer_190mv"
base = "params_typical_vcm0p6.txt"
run = "dac_reach"
seed = 21
outer_level = 0.19

# Every latch 4 sigma of the whole slicer's offset from the drawn slicer's systematic part, which
# is placed on the side that the trims reach least. Each slicer has one latch on either side, and
# 0.6 V has the largest preamp gain, so the least reach at the preamp inputs.
[[case]]
name = "offsets_4sigma"
base = "params_typical_vcm0p6.txt"
run = "offset_reach"
seed = 22
offset_sigmas = { hi_e = 4, hi_o = -4, mid_e = -4, mid_o = 4, lo_e = 4, lo_o = -4 }
