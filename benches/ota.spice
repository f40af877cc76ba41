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
* trim code 16 in every copy. The first three run the core as the channel does (extracted where it
* is drawn); the others are schematic copies from benches/ota_variants.spice that differ from the
* plain copy (xplain) only in the device that scripts/ota_variants.py names.
.subckt servo inp out fb_ref vclk vdda vssa shift=0
xcore inp inn out vclk vssa vssa vssa vssa ibias vbn vbc vclk vdda vssa core
ibias_src vdda ibias {ibias}
rfb out_shift inn 1g
vshift out_shift out {shift}
cfb inn fb_ref 1
xnext out 0 cap_cmim w={w_next} l={w_next}
.ends servo
.subckt loop inn out tdp tdn vbn vbc ibias fb_ref vclk vdda vssa
xtrim vclk vssa vssa vssa vssa vbn vbc tdp tdn vclk vdda vssa trim_dac_copy
ibias_src vdda ibias {ibias}
rfb out inn 1g
cfb inn fb_ref 1
xnext out 0 cap_cmim w={w_next} l={w_next}
.ends loop

xhigh inp out_high fb_ref vclk vdda vssa servo
xlow inp out_low fb_ref vclk vdda vssa servo shift={vref - 0.5}
xgm inp out_gm fb_ref vclk vdda vssa servo
xplain inp plain_inn out_plain plain_tdp plain_tdn plain_ibias plain_vbn plain_vbc vdda vssa ota_copy
xplain_loop plain_inn out_plain plain_tdp plain_tdn plain_vbn plain_vbc plain_ibias fb_ref vclk vdda vssa loop
xtail inp tail_inn out_tail tail_tdp tail_tdn tail_ibias tail_vbn tail_vbc vdda vssa ota_ideal_tail
xtail_loop tail_inn out_tail tail_tdp tail_tdn tail_vbn tail_vbc tail_ibias fb_ref vclk vdda vssa loop
xfeed inp feed_inn out_feed feed_tdp feed_tdn feed_ibias feed_vbn feed_vbc vdda vssa ota_ideal_feed
xfeed_loop feed_inn out_feed feed_tdp feed_tdn feed_vbn feed_vbc feed_ibias fb_ref vclk vdda vssa loop
xmatched inp matched_inn out_matched matched_tdp matched_tdn matched_ibias matched_vbn matched_vbc vdda vssa ota_matched_halves
xmatched_loop matched_inn out_matched matched_tdp matched_tdn matched_vbn matched_vbc matched_ibias fb_ref vclk vdda vssa loop
xprobe inp probe_inn out_probe probe_tdp probe_tdn probe_ibias probe_vbn probe_vbc vdda vssa ota_feed_probe
xprobe_loop probe_inn out_probe probe_tdp probe_tdn probe_vbn probe_vbc probe_ibias fb_ref vclk vdda vssa loop

* GM PROBE
* the first-stage output of one copy is held at AC ground, and its current over the input is Gm
vgm_probe xgm.xcore.tdn gm_node dc 0
cgm gm_node 0 1

.control
option numdgt=6
op
let out_high_v = v(out_high)
let out_low_v = v(out_low)
* pair drains and first-stage outputs of the plain copy, and the matched copy's first-stage outputs
let pair_drains_mv = 1000*abs(v(xplain.d1) - v(xplain.d2))
let first_stage_mv = 1000*(v(plain_tdn) - v(plain_tdp))
let matched_first_stage_mv = 1000*(v(matched_tdn) - v(matched_tdp))
print out_high_v out_low_v pair_drains_mv first_stage_mv matched_first_stage_mv

* DIFFERENTIAL
* every AC run opens a new plot, so each gain is kept as a string; index 0 is 100 Hz, 3 is 100 kHz
alter vref_src acmag = 1
ac dec 1 100 100k
let gm_us = 1e6*abs(i(vgm_probe)[0])
let a0_high_db = db(v(out_high)[0])
let a0_low_db = db(v(out_low)[0])
set gm_us = "$&gm_us"
set a0_high_db = "$&a0_high_db"
set a0_low_db = "$&a0_low_db"
let dm = abs(v(out_high)[0])
set dm_high = "$&dm"
let dm = abs(v(out_plain)[0])
set dm_plain = "$&dm"
let dm = abs(v(out_tail)[0])
set dm_tail = "$&dm"
let dm = abs(v(out_feed)[0])
set dm_feed = "$&dm"
let dm = abs(v(out_matched)[0])
set dm_matched = "$&dm"
let dm = abs(v(out_high)[3])
set dm_high_100k = "$&dm"

* COMMON MODE
alter vfb_ref acmag = 1
ac dec 1 100 100k
let ratio = db($dm_high/abs(v(out_high)[0]))
set cmrr_high = "$&ratio"
let ratio = db($dm_plain/abs(v(out_plain)[0]))
set cmrr_plain = "$&ratio"
let ratio = db($dm_tail/abs(v(out_tail)[0]))
set cmrr_tail = "$&ratio"
let ratio = db($dm_feed/abs(v(out_feed)[0]))
set cmrr_feed = "$&ratio"
let ratio = db($dm_matched/abs(v(out_matched)[0]))
set cmrr_matched = "$&ratio"
* the feed's output resistance, from the common mode it sees across it
let feed_mohm = 1e-6*abs(v(xprobe.vgdeg)[0])/abs(i(v.xprobe.vprobe)[0])
set feed_mohm = "$&feed_mohm"

* GROUND
alter vref_src acmag = 0
alter vfb_ref acmag = 0
alter vss_ac acmag = 1
ac dec 1 100 100k
let ratio = db($dm_high/abs(v(out_high)[0]))
set grr_high = "$&ratio"
let ratio = db($dm_plain/abs(v(out_plain)[0]))
set grr_plain = "$&ratio"
let ratio = db($dm_tail/abs(v(out_tail)[0]))
set grr_tail = "$&ratio"
let ratio = db($dm_feed/abs(v(out_feed)[0]))
set grr_feed = "$&ratio"
let ratio = db($dm_matched/abs(v(out_matched)[0]))
set grr_matched = "$&ratio"

* POSITIVE SUPPLY
* at 100 kHz the open-loop ratio is the rejection of the unity-gain loop
alter vss_ac acmag = 0
alter vdd_ac acmag = 1
ac dec 1 100 100k
let psrr_db = db($dm_high/abs(v(out_high)[0]))
let psrr_100k_db = db($dm_high_100k/abs(v(out_high)[3]))

* FIGURES
* The shifts compare each schematic copy with the plain schematic copy. An ideal tail must raise
* both rejections, while an ideal feed or matched halves must leave them nearly where they are.
let gm_us = $gm_us
let a0_high_db = $a0_high_db
let a0_low_db = $a0_low_db
let cmrr_db = $cmrr_high
let grr_db = $grr_high
let cmrr_copy_db = $cmrr_plain
let grr_copy_db = $grr_plain
let cmrr_ideal_tail_db = $cmrr_tail
let grr_ideal_tail_db = $grr_tail
let cmrr_ideal_feed_db = $cmrr_feed
let grr_ideal_feed_db = $grr_feed
let cmrr_matched_db = $cmrr_matched
let grr_matched_db = $grr_matched
let feed_mohm = $feed_mohm
let cmrr_tail_gain_db = cmrr_ideal_tail_db - cmrr_copy_db
let grr_tail_gain_db = grr_ideal_tail_db - grr_copy_db
let feed_shift_db = abs(cmrr_ideal_feed_db - cmrr_copy_db)
let shift = abs(grr_ideal_feed_db - grr_copy_db)
if shift > feed_shift_db
  let feed_shift_db = shift
end
let matched_shift_db = abs(cmrr_matched_db - cmrr_copy_db)
let shift = abs(grr_matched_db - grr_copy_db)
if shift > matched_shift_db
  let matched_shift_db = shift
end
print gm_us a0_high_db a0_low_db cmrr_db grr_db psrr_db psrr_100k_db
print cmrr_copy_db grr_copy_db cmrr_ideal_tail_db grr_ideal_tail_db cmrr_ideal_feed_db grr_ideal_feed_db
print cmrr_matched_db grr_matched_db feed_mohm
print cmrr_tail_gain_db grr_tail_gain_db feed_shift_db matched_shift_db
.endc
.end
