caycol stress: device voltages over dark, full, over-range and saturated reads, with the image lag of each
.include row.spice
.include photodiode.spice
.include ../circuits/core.spice
.include ../circuits/caycol.spice

* ROW PLAN
* Row 0 resets the pixel. The exposure at the end of each row sets the next row's read, and the
* post script takes the row numbers from here.
.param iph=4.3 over_range=2 saturation=6
.param row_dark=1 row_full=2 row_full_lag=3 row_over=4 row_saturated=5 row_saturated_lag=6
.csparam t_row_c={t_row} t_phr_c={t_phr} t_phs_c={t_phs} t_hold_c={t_hold}
.csparam row_saturated_c={row_saturated} t_stop_c={row_saturated_lag*t_row + t_hold + 50n}

* SUPPLIES AND DRIVERS
vdd vdda 0 {vdd}
vclk vclk 0 {vclk}
vpix vpix 0 {vpix}
ibias_src vdda ibias {ibias}
xdrivers rs rst phr phs vref 0 row_drivers
xcode trim4 trim3 trim2 trim1 trim0 0 trim_steps

* PIXEL AND COLUMN
* A full exposure takes 0.5 V off the column, twice that clips out towards 0 V, and six times
* drives pd below 0 V, where its junction holds it.
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd light 0 photodiode iph={iph}
vlight light 0 pwl(0 0
+ {(row_full-1)*t_row+t_light} 0 {(row_full-1)*t_row+t_light+edge_light} 1
+ {(row_full-1)*t_row+t_light+w_light} 1 {(row_full-1)*t_row+t_light+w_light+edge_light} 0
+ {(row_over-1)*t_row+t_light} 0 {(row_over-1)*t_row+t_light+edge_light} {over_range}
+ {(row_over-1)*t_row+t_light+w_light} {over_range} {(row_over-1)*t_row+t_light+w_light+edge_light} 0
+ {(row_saturated-1)*t_row+t_light} 0 {(row_saturated-1)*t_row+t_light+edge_light} {saturation}
+ {(row_saturated-1)*t_row+t_light+w_light} {saturation}
+ {(row_saturated-1)*t_row+t_light+w_light+edge_light} 0)
xcolumn col 0 cparasitic c={c_col}

* CHANNEL
xchannel col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={w_next} l={w_next}  ; next stage's sampling capacitor

.control
option numdgt=8
save nointernals  ; every net, without the device models' inner nodes
tran 5n $&t_stop_c

* COLUMN LEVELS
* The clamp level is the column at the signal sample of the saturated row, and the column minimum
* is taken over that row.
let saturated_start = row_saturated_c * t_row_c
let saturated_end = saturated_start + t_row_c
let saturated_signal_at = saturated_start + t_phr_c - 20n
meas tran clamp_level_v find v(col) at=$&saturated_signal_at
meas tran col_min_saturated_v min v(col) from=$&saturated_start to=$&saturated_end
meas tran pd_min_v min v(pd)

* DEVICE VOLTAGES
* every node voltage goes to stress.raw, from which the post script takes the device peaks, the
* tdn headroom and the image lag
set filetype=binary
write stress.raw
.endc
.end
