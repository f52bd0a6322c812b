# hub_8b.toml: the sensor hub's 8-bit SAR ADC specification

[converter]
name              = "sar8"
kit               = "nokit"
resolution_bits   = 8
comparisons       = 9
sample_rate_msps  = 2.0
input             = "differential"
full_scale_lsb    = 256
sample_high_ns    = 100.0
sample_high_tol_ns = 10.0

[supply]
nominal_v = 1.2
sag_v     = 1.08

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.08
temp    = 125
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.08
temp    = -40
res     = "bcs"
cap     = "bcs"

# Rows of the specification table
[[row]]
name   = "dnl"
figure = "linearity.dnl_lsb"
max    = 0.5
unit   = "LSB"
samples = 40

[[row]]
name   = "inl"
figure = "linearity.inl_lsb"
max    = 0.75
unit   = "LSB"
samples = 40

[[row]]
name   = "dnl_carry"
figure = "carry.dnl_lsb"
max    = 0.5
unit   = "LSB"

[[row]]
name   = "inl_carry"
figure = "carry.inl_lsb"
max    = 0.75
unit   = "LSB"

[[row]]
name   = "sndr"
figure = "sndr.sndr_db"
min    = 45
unit   = "dB"

[[row]]
name   = "t_conv"
figure = "timing.t_conv_ns"
max    = 500
unit   = "ns"

[[row]]
name   = "comp_noise"
figure = "comp_noise.sigma_lsb"
max    = 0.3
unit   = "LSB rms"

[[row]]
name   = "noise_sizing"
figure = "comp_noise.trnoise_ratio"
min    = 0.9
max    = 1.1

[[row]]
name    = "power"
figure  = "sndr.power_uw"
max     = 60
unit    = "uW"
corners = ["tt"]

[[row]]
name    = "area"
figure  = "sar8.area_um2"
max     = 30000
unit    = "um2"
stretch = true

[[row]]
name      = "yield_1v0"
figure    = "yield.meets"
min       = 0.99
samples   = 100
at_vdd    = 1.0
corners   = ["tt"]
stretch   = true

# Allotments that sizing works to
[allot]
comparator_noise_lsb   = 0.2
comparator_decision_ns = 2.0
# three sigma of the offset change within half the DNL limit
comparator_offset_shift_lsb = 0.083
decision_input_lsb     = 0.5
output_load_ff         = 5.0
common_mode_low        = 0.5
common_mode_high       = 0.98
top_plate_units        = 4.0

# Search settings
[search]
batch  = 8
trials = 48
seed   = 1
