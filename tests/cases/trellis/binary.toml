# binary.toml  the 5-bit binary search has no redundancy
#
# Range 0 to 32 LSB. The unsettled first step of 16 LSB is seen at 0, so every input decides one
# and the DAC steps up by 8 to 24 LSB. The later steps can step down by 4 + 2 + 1 = 7 LSB, so the
# error is 8, the correction 7 and the tolerance -1 LSB. The lowest final level from 24 LSB is
# 17 LSB, whose final comparison gives code 16, so only inputs from 16 LSB up convert right and a
# first-step error of 0 LSB is the most that converts right. An input of 12.5 LSB walks 24, 20,
# 18, 17 and gives code 16.
weights      = [16, 8, 4, 2, 1]
vin          = 12.5
first_settle = 16
error        = 8
correction   = 7
tolerance    = -1
code         = 16
lowest_right = 16
wrong        = [[0, 16]]
