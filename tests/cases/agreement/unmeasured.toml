# unmeasured.toml  hand-written case, one row not benched and one corner lacking
design = "case"
factor = 1.5

[[prediction]]
name   = "delay"
row    = "delay"
unit   = "ps"
source = "case"
values = {tt = 110.0, ss = 150.0, ff = 85.0}

[[prediction]]
name   = "unit_cap"
row    = ""
unit   = "fF"
source = "case"
values = {tt = 9.024, ss = 9.93, ff = 8.12}

[[prediction]]
name   = "gain"
row    = "gain"
unit   = ""
source = "case"
values = {tt = 21.0, ss = 19.0, ff = 23.0}
