# Differential Amplifier lecture notes, section Design example, with its square-law parameters
name = "lecture example without its slew rate"
vdd = 2.5
vss = -2.5
c_load = 5e-12
f3db = 100e3
gain = 100
vic_max = 2.0
vic_min = -1.5
power = 1e-3

[devices]
kn = 110e-6
kp = 50e-6
vtn = 0.7
vtp = 0.7
lambda_n = 0.04
lambda_p = 0.05
