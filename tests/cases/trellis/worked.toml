# worked.toml  the redundant trellis of "A Tale of Two ADCs", section "SAR Speed Improvement"
#
# The first step of 16 LSB has not settled at t1, so the comparison sees the DAC below 12.5 LSB
# and steps up by 7 to 23 LSB where a settled DAC would have gone down to 9 LSB. The error is
# 23 - 16 = 7 LSB, the later steps can step down by 5 + 3 + 2 + 1 + 1 = 12 LSB, and the tolerance
# is 12 - 7 = 5 LSB. From 23 LSB the lowest final level is 23 - 12 = 11 LSB, whose final
# comparison still gives code 10, so every input from 10 LSB up converts right: a first-step
# error of 16 - 10 = 6 LSB, one above the tolerance.
weights      = [16, 7, 5, 3, 2, 1, 1]
vin          = 12.5
first_settle = 16
error        = 7
correction   = 12
tolerance    = 5
code         = 12
lowest_right = 10
wrong        = [[0, 10]]
