# four_steps.toml  a 4-bit range with one redundant step after the first
#
# Range 0 to 16 LSB. The unsettled first step of 8 LSB is seen at 0, so every input decides one
# and the DAC steps up by 4 to 12 LSB. The later steps can step down by 3 + 2 + 1 + 1 = 7 LSB,
# so the error is 4, the correction 7 and the tolerance 3 LSB. The lowest final level from 12 LSB
# is 5 LSB, which gives code 4 at the final comparison, so inputs from 4 LSB up convert right and
# every input below 4 LSB comes out as code 4: a first-step error of 8 - 4 = 4 LSB converted right.
# An input of 5.5 LSB walks 12, 9, 7, 6, 5 and the final comparison gives code 5.
weights      = [8, 4, 3, 2, 1, 1]
vin          = 5.5
first_settle = 8
error        = 4
correction   = 7
tolerance    = 3
code         = 5
lowest_right = 4
wrong        = [[0, 4]]
