# agrees.toml  hand-written case, delay within the factor and extremes in order
design = "case"
factor = 1.5

[[prediction]]
name   = "delay"
row    = "delay"
unit   = "ps"
source = "case"
values = {tt = 110.0, ss = 150.0, ff = 85.0}
