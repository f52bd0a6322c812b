# traded.toml  hand-written case, ss and ff swapped against the extraction
design = "case"
factor = 1.5

[[prediction]]
name   = "delay"
row    = "delay"
unit   = "ps"
source = "case"
values = {tt = 100.0, ss = 95.0, ff = 115.0}
