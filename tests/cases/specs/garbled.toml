[converter
name = "sar8"
