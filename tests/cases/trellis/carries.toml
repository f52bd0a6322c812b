# carries.toml  carry codes of the switched weights 6, 4, 2, 1
#
# The trellis is 14, 6, 4, 2, 1 with codes 0 to 27. Comparison 1 is at 14 LSB, so its carry is
# code 14 (13 below, 14 above). Comparison 2 is at 14 - 6 = 8 and 14 + 6 = 20 LSB. Just below 20
# the decisions are 1,0,1,1,1 (levels 14, 20, 16, 18, 19, code 19) and at 20 they are 1,1,0,0,0
# (levels 14, 20, 24, 22, 21, code 20), so decision 2 flips and every later one is reversed; 8 is
# the mirror image. Comparison 3 is at 14 +- 6 +- 4, that is 24, 16, 12 and 4 LSB. At 24: 1,1,0,1,1
# below and 1,1,1,0,0 at it. At 16: 1,0,0,1,1 below (levels 14, 20, 16, 14, 15) and 1,0,1,0,0 at
# it (levels 14, 20, 16, 18, 17); 12 and 4 are the mirror images.
switched = [6, 4, 2, 1]

[carries]
1 = [14]
2 = [8, 20]
3 = [4, 12, 16, 24]
