caycol out_clamp: output clamp current against out, S_rst open
.include ../circuits/cds_stage.spice

* SUPPLIES AND BIAS
vdd vdda 0 {vdd}
vclk vclk 0 {vclk}
ibias_src vdda vbn {ibias}
xdiode vbn vbn 0 0 sg13_hv_nmos w=3u l=2u  ; the OTA's ibias diode

* CDS STAGE
* phr low opens S_rst, so out carries only the clamp's current
vout out 0 0.5
vphr phr 0 0
vphs phs 0 {vclk}
vcol col 0 1.2
vinn inn 0 {vref}
xcds col inn out phr phs vbn vclk vdda 0 cds_stage

.control
dc vout 0 0.8 0.005
let clamp = abs(i(vout))
meas dc clamp_at_floor find clamp at=0.5
meas dc clamp_level_v when clamp=38.5e-6 cross=1
let clamp_at_floor_na = 1e9*clamp_at_floor
print clamp_level_v clamp_at_floor_na
.endc
.end
