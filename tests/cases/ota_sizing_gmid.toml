# Miller OTA with a degenerated pair at IC = 2, where gm/Id = 1/(2 n UT) = 16 /V exactly
name = "gm/Id closed form"
vdd = 3.0
vss = 0.0
slew_rate = 8e6
c_comp = 1e-12
c_load = 2e-12
gbw = 15.915494309189533e6  # Gm = 2 pi GBW Cc = 100 uS
degeneration = 2.0
degeneration_range = [1.7, 2.5]
pair_ic = 2.0
mirror_gm_ratio = 1.2
grid = 5e-6
vic_max = 2.5
vic_min = 1.2
tail_overdrive = 0.2
cmrr_db = 80.0
i_second = 36e-6
a0_min_db = 60.0
l_mirror = 1e-6
l_second = 1e-6
l_sink = 2e-6

[devices]
kn = 100e-6
kp = 40e-6
vtn = 0.8
vtp = 0.8
slope = 1.25
eta = 0.25
ut = 0.025
kn_pair = 100e-6
kn_triode = 100e-6
vov_diode = 0.4
va_pair = 20.0
va_n = [[0.5e-6, 5.0], [4e-6, 40.0]]
va_p = [[0.5e-6, 20.0], [2e-6, 80.0]]
