caycol power-up: vdda first, vclk first and steady rails, for junction bias and the dark level after
.include row.spice
.include photodiode.spice
.include ../circuits/core.spice
.include ../circuits/caycol.spice

* RAILS
* The first rail ramps from 0 and the second starts t_second later. The post script takes the
* second row to start after both rails are up from these values.
.param t_ramp=10u t_second=20u
.csparam t_stop_c={(ceil((t_second + t_ramp)/t_row) + 1)*t_row + t_hold + 50n}
vdda_first_vdda vdda_vdda_first 0 pwl(0 0 {t_ramp} {vdd})
vdda_first_vclk vclk_vdda_first 0 pwl(0 0 {t_second} 0 {t_second + t_ramp} {vclk})
vclk_first_vclk vclk_vclk_first 0 pwl(0 0 {t_ramp} {vclk})
vclk_first_vdda vdda_vclk_first 0 pwl(0 0 {t_second} 0 {t_second + t_ramp} {vdd})
vsteady_vdda vdda_steady 0 {vdd}
vsteady_vclk vclk_steady 0 {vclk}

* ROW TIMING
* One set of row drivers, left unloaded, gives the timing at full level. Each channel scales it
* by its own rails.
xtiming rs_full rst_full phr_full phs_full vref_full 0 row_drivers

* CHANNEL ON ITS OWN RAILS
* vpix, vref, the row lines and ibias follow vdda in proportion, the clocks follow vclk, and the
* mid trim code (16) ties trim4 to vclk. The pixel stays dark.
.subckt powered_channel out vdda vclk rs_full rst_full phr_full phs_full vref_full
bvpix vpix 0 v = v(vdda) * {vpix / vdd}
bibias vdda ibias i = {ibias / vdd} * v(vdda)
brs rs_src 0 v = v(rs_full) * v(vdda) / {vdd}
rrs rs_src rs {r_row}
brst rst_src 0 v = v(rst_full) * v(vdda) / {vdd}
rrst rst_src rst {r_row}
bphr phr_src 0 v = v(phr_full) * v(vclk) / {vclk}
rphr phr_src phr {r_clk}
bphs phs_src 0 v = v(phs_full) * v(vclk) / {vclk}
rphs phs_src phs {r_clk}
bvref ref_src 0 v = v(vref_full) * v(vdda) / {vdd}
rref ref_src vref {r_ref}
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd 0 0 photodiode
xcolumn col 0 cparasitic c={c_col}
xchannel col vref ibias phr phs vclk 0 0 0 0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={w_next} l={w_next}  ; next stage's sampling capacitor
.ends powered_channel

xvdda_first out_vdda_first vdda_vdda_first vclk_vdda_first rs_full rst_full phr_full phs_full vref_full
+ powered_channel
xvclk_first out_vclk_first vdda_vclk_first vclk_vclk_first rs_full rst_full phr_full phs_full vref_full
+ powered_channel
xsteady out_steady vdda_steady vclk_steady rs_full rst_full phr_full phs_full vref_full powered_channel

.control
option numdgt=8
save nointernals  ; every net, without the device models' inner nodes
* The step is held to 20 ns, not 5 ns, because the ramps are slow and every edge is a breakpoint.
* This saves a third of the run, and the second-row error moves by under 0.05 mV.
tran 5n $&t_stop_c 0 20n

* JUNCTIONS AND HELD OUTPUTS
* every node voltage goes to powerup.raw, from which the post script takes the forward bias of
* every junction and the held outputs of the second row
set filetype=binary
write powerup.raw
.endc
.end
