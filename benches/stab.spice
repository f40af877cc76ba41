caycol stab: loop gain of the reset and amplify configurations
.include row.spice
.include ../circuits/core.spice

* Each loop is broken at the OTA's inverting gate by Middlebrook's double injection, so the gate
* keeps its own load and the DC point stays closed.
* The break sits at the core's inn pin, so the drawn core's own capacitance from inn to its gain
* nodes (out, the compensation node, the first stage's outputs) stays on the OTA's side and closes
* inner loops that no break outside the core can open. Their Miller capacitance loads the break
* while the OTA's gain is high, so at low frequency the amplify phase reads the outer loop with the
* inner ones closed, below the OTA's gain times the feedback factor. It reads 20 dB low at 1 kHz
* with 1.6 fF from inn to out and 4.5 fF to the first stage's output, and 4 dB low with the pair's
* cascodes in place. Near the crossover the inner loops are weak, and both margins move by under 0.6 deg when
* those capacitors are moved across the break. The schematic core has none of this wiring.

* SUPPLIES
vdd vdda 0 {vdd}
vclk vclk 0 {vclk}
vref_src vref_s 0 {vref}
rref vref_s vref {r_ref}
vcode_high code_high 0 {vclk}
vcode_low code_low 0 0

* RESET CONFIGURATION
* phr and phs held high, so S_rst and S_in are closed and the OTA is in unity gain
ibias_r vdda ibias_r {ibias}
xcore_r vref inj_r out_r code_high code_low code_low code_low code_low ibias_r vbn_r vbc_r vclk vdda 0 core
xcds_r col_r ret_r out_r phr_r phs_r vbn_r vclk vdda 0 cds_stage
xload_r col_r vbn_r vbc_r vdda 0 col_load
rphr_r code_high phr_r {r_clk}
rphs_r code_high phs_r {r_clk}
vinj_r inj_r ret_r dc 0 ac 0
iinj_r 0 ret_r dc 0 ac 0

* pixel follower as 5 kOhm from the dark column level, column wire 2 pF
vpix_r pix_r 0 1.3
rpix_r pix_r col_r 5k
xwire_r col_r 0 cparasitic c={c_col}
xnext_r out_r 0 cap_cmim w={w_next} l={w_next}

* AMPLIFY CONFIGURATION
* phr low and phs high. The island has no DC path with S_rst open, so 1 GOhm from out sets the DC
* point. Its corner with the island's capacitance is near 130 Hz, far below the crossover. An
* inductor would resonate with Cf and Cs and wrap the phase, and 100 GOhm stalls the operating
* point at ss_cold.
ibias_a vdda ibias_a {ibias}
xcore_a vref inj_a out_a code_high code_low code_low code_low code_low ibias_a vbn_a vbc_a vclk vdda 0 core
xcds_a col_a ret_a out_a phr_a phs_a vbn_a vclk vdda 0 cds_stage
xload_a col_a vbn_a vbc_a vdda 0 col_load
rphr_a code_low phr_a {r_clk}
rphs_a code_high phs_a {r_clk}
rdc_a out_a ret_a 1g
vinj_a inj_a ret_a dc 0 ac 0
iinj_a 0 ret_a dc 0 ac 0

vpix_a pix_a 0 1.3
rpix_a pix_a col_a 5k
xwire_a col_a 0 cparasitic c={c_col}
xnext_a out_a 0 cap_cmim w={w_next} l={w_next}

.control
op
let out_reset_v = v(out_r)
let out_amp_v = v(out_a)
print out_reset_v out_amp_v

* VOLTAGE INJECTION
alter vinj_r ac = 1
alter vinj_a ac = 1
ac dec 40 1 1g
let tv_r = -v(ret_r) / v(inj_r)
let tv_a = -v(ret_a) / v(inj_a)

* CURRENT INJECTION
alter vinj_r ac = 0
alter vinj_a ac = 0
alter iinj_r ac = 1
alter iinj_a ac = 1
ac dec 40 1 1g
let ti_r = (1 + i(vinj_r)) / (-i(vinj_r))
let ti_a = (1 + i(vinj_a)) / (-i(vinj_a))

* LOOP GAIN
let t_r = (ac1.tv_r * ti_r - 1) / (ac1.tv_r + ti_r + 2)
let t_a = (ac1.tv_a * ti_a - 1) / (ac1.tv_a + ti_a + 2)
let mag_r = db(t_r)
let mag_a = db(t_a)
let phase_r = 180 / pi * cph(t_r)
let phase_a = 180 / pi * cph(t_a)
wrdata loop_gain.dat mag_r phase_r mag_a phase_a

* FIGURES
meas ac ugf_hz_reset when mag_r = 0
meas ac ugf_hz_amp when mag_a = 0
meas ac phase_reset_deg find phase_r when mag_r = 0
meas ac phase_amp_deg find phase_a when mag_a = 0
meas ac a0_db find mag_r at = 1
meas ac loop_100k_db find mag_r at = 1e5
let pm_reset_deg = 180 + phase_reset_deg
let pm_amp_deg = 180 + phase_amp_deg
let gbw_mhz_reset = 0.1 * 10 ^ (loop_100k_db / 20)
print pm_amp_deg pm_reset_deg gbw_mhz_reset
.endc
.end
