caycol ota: Gm, open-loop gain, CMRR and supply rejection of the core at code 16
.include ../circuits/core.spice
.include ota_variants.spice
.include row.spice

.csparam vref_c={vref}

* Each copy runs open loop for AC. Its inverting input follows out through 1 GOhm for the DC
* point and is held at fb_ref for AC by 1 F, so the loop opens below a nHz. A DC shift in that
* path sets out at 0.5 V while both inputs stay at vref.

* SUPPLIES
vdd vdd_dc 0 {vdd}
vdd_ac vdda vdd_dc dc 0 ac 0
vss_ac vssa 0 dc 0 ac 0
vclk vclk vssa {vclk}
vref_src ref_src 0 dc {vref} ac 0
rref ref_src inp {r_ref}
vfb_ref fb_ref 0 dc 0 ac 0

* COPIES
* trim code 16 in every copy; the ideal-tail and ideal-feed copies differ from the OTA only in
* the device named by scripts/ota_variants.py
.subckt servo inp out fb_ref vclk vdda vssa shift=0
xcore inp inn out vclk vssa vssa vssa vssa ibias vbn vbc vclk vdda vssa core
ibias_src vdda ibias {ibias}
rfb out_shift inn 1g
vshift out_shift out {shift}
cfb inn fb_ref 1
xnext out 0 cap_cmim w={w_next} l={w_next}
.ends servo
.subckt servo_tail inp out fb_ref vclk vdda vssa
xota inp inn out tdp tdn ibias vbn vbc vdda vssa ota_ideal_tail
xtrim vclk vssa vssa vssa vssa vbn vbc tdp tdn vclk vdda vssa trim_dac
ibias_src vdda ibias {ibias}
rfb out inn 1g
cfb inn fb_ref 1
xnext out 0 cap_cmim w={w_next} l={w_next}
.ends servo_tail
.subckt servo_feed inp out fb_ref vclk vdda vssa
xota inp inn out tdp tdn ibias vbn vbc vdda vssa ota_ideal_feed
xtrim vclk vssa vssa vssa vssa vbn vbc tdp tdn vclk vdda vssa trim_dac
ibias_src vdda ibias {ibias}
rfb out inn 1g
cfb inn fb_ref 1
xnext out 0 cap_cmim w={w_next} l={w_next}
.ends servo_feed
.subckt servo_probe inp out fb_ref vclk vdda vssa
xota inp inn out tdp tdn ibias vbn vbc vdda vssa ota_feed_probe
xtrim vclk vssa vssa vssa vssa vbn vbc tdp tdn vclk vdda vssa trim_dac
ibias_src vdda ibias {ibias}
rfb out inn 1g
cfb inn fb_ref 1
xnext out 0 cap_cmim w={w_next} l={w_next}
.ends servo_probe

xhigh inp out_high fb_ref vclk vdda vssa servo
xlow inp out_low fb_ref vclk vdda vssa servo shift={vref - 0.5}
xgm inp out_gm fb_ref vclk vdda vssa servo
xtail inp out_tail fb_ref vclk vdda vssa servo_tail
xfeed inp out_feed fb_ref vclk vdda vssa servo_feed
xprobe inp out_probe fb_ref vclk vdda vssa servo_probe

* GM PROBE
* the first-stage output of one copy is held at AC ground, and its current over the input is Gm
vgm_probe xgm.xcore.tdn gm_node dc 0
cgm gm_node 0 1

.control
option numdgt=6
op
let out_high_v = v(out_high)
let out_low_v = v(out_low)
print out_high_v out_low_v

* DIFFERENTIAL
* every AC run opens a new plot, so each ratio is kept as a string; index 0 is 100 Hz, 3 is 100 kHz
alter vref_src acmag = 1
ac dec 1 100 100k
let gm_us = 1e6*abs(i(vgm_probe)[0])
let a0_high_db = db(v(out_high)[0])
let a0_low_db = db(v(out_low)[0])
let dm_high = abs(v(out_high)[0])
let dm_high_100k = abs(v(out_high)[3])
let dm_tail = abs(v(out_tail)[0])
let dm_feed = abs(v(out_feed)[0])
set gm_us = "$&gm_us"
set a0_high_db = "$&a0_high_db"
set a0_low_db = "$&a0_low_db"
set dm_high = "$&dm_high"
set dm_high_100k = "$&dm_high_100k"
set dm_tail = "$&dm_tail"
set dm_feed = "$&dm_feed"

* COMMON MODE
alter vfb_ref acmag = 1
ac dec 1 100 100k
let cmrr_db = db($dm_high/abs(v(out_high)[0]))
let cmrr_ideal_tail_db = db($dm_tail/abs(v(out_tail)[0]))
let cmrr_ideal_feed_db = db($dm_feed/abs(v(out_feed)[0]))
* the feed's output resistance, from the common mode it sees across it
let feed_mohm = 1e-6*abs(v(xprobe.xota.vgdeg)[0])/abs(i(v.xprobe.xota.vprobe)[0])
set feed_mohm = "$&feed_mohm"
set cmrr_db = "$&cmrr_db"
set cmrr_ideal_tail_db = "$&cmrr_ideal_tail_db"
set cmrr_ideal_feed_db = "$&cmrr_ideal_feed_db"

* GROUND
alter vref_src acmag = 0
alter vfb_ref acmag = 0
alter vss_ac acmag = 1
ac dec 1 100 100k
let grr_db = db($dm_high/abs(v(out_high)[0]))
let grr_ideal_tail_db = db($dm_tail/abs(v(out_tail)[0]))
let grr_ideal_feed_db = db($dm_feed/abs(v(out_feed)[0]))
set grr_db = "$&grr_db"
set grr_ideal_tail_db = "$&grr_ideal_tail_db"
set grr_ideal_feed_db = "$&grr_ideal_feed_db"

* POSITIVE SUPPLY
* at 100 kHz the open-loop ratio is the rejection of the unity-gain loop
alter vss_ac acmag = 0
alter vdd_ac acmag = 1
ac dec 1 100 100k
let psrr_db = db($dm_high/abs(v(out_high)[0]))
let psrr_100k_db = db($dm_high_100k/abs(v(out_high)[3]))

* FIGURES
let gm_us = $gm_us
let a0_high_db = $a0_high_db
let a0_low_db = $a0_low_db
let cmrr_db = $cmrr_db
let grr_db = $grr_db
let cmrr_ideal_tail_db = $cmrr_ideal_tail_db
let grr_ideal_tail_db = $grr_ideal_tail_db
let cmrr_ideal_feed_db = $cmrr_ideal_feed_db
let grr_ideal_feed_db = $grr_ideal_feed_db
let feed_mohm = $feed_mohm
print gm_us a0_high_db a0_low_db cmrr_db grr_db psrr_db psrr_100k_db
print cmrr_ideal_tail_db grr_ideal_tail_db cmrr_ideal_feed_db grr_ideal_feed_db feed_mohm
.endc
.end
