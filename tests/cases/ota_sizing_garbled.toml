name = "garbled"
vdd = 2.5
slew_rate = 10e6 V/us
