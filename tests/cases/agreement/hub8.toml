# hub8.toml  hand-written case, comp_noise as predicted for hub8
design = "hub8"
factor = 1.5

[[prediction]]
name   = "comp_noise"
row    = "comp_noise"
unit   = "LSB rms"
source = "StrongARM equations on device tables"
values = {tt = 0.1159, ss = 0.1424, ff = 0.1029}

[[prediction]]
name   = "unit_cap"
row    = ""
unit   = "fF"
source = "kit cap_cmim model at the chosen side"
values = {tt = 9.024, ss = 9.93, ff = 8.12}
