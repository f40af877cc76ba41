core_stab: loop gain of the drawn core in unity gain at trim code 16

* The loop is broken at the inverting input by Middlebrook's double injection, so the input keeps
* its own load and the DC point stays closed.

* SUPPLIES
vdd vdda 0 {vdd}
vclk vclk 0 {vclk}
vref_src vref_s 0 {vref}
rref vref_s vref 200
ibias vdda ibias {ibias}

* CORE
xcore vref inj out vclk 0 0 0 0 ibias vbn vbc vclk vdda 0 core
vinj inj out dc 0 ac 0
iinj 0 out dc 0 ac 0
xload out 0 cap_cmim w=39u l=39u

.control
op
let out_v = v(out)
print out_v

* VOLTAGE INJECTION
alter vinj ac = 1
ac dec 40 1 1g
let tv = -v(out) / v(inj)

* CURRENT INJECTION
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1g
let ti = (1 + i(vinj)) / (-i(vinj))

* LOOP GAIN
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let mag = db(t)
let phase = 180 / pi * cph(t)

* FIGURES
meas ac ugf_hz when mag = 0
meas ac phase_deg find phase when mag = 0
meas ac a0_db find mag at = 1
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
