caycol stress: device voltages over dark, full and saturated reads, and recovery after saturation
.include row.spice
.include photodiode.spice
.include ../circuits/core.spice
.include ../circuits/caycol.spice

.param iph=4.3 saturation=6
.csparam t_row_c={t_row} t_phr_c={t_phr} t_phs_c={t_phs} t_hold_c={t_hold}

* SUPPLIES AND DRIVERS
vdd vdda 0 {vdd}
vclk vclk 0 {vclk}
vpix vpix 0 {vpix}
ibias_src vdda ibias {ibias}
xdrivers rs rst phr phs vref 0 row_drivers
xcode trim4 trim3 trim2 trim1 trim0 0 trim_steps

* PIXEL AND COLUMN
* row 0 resets the pixel and row 1 reads it dark. The exposure at the end of row 1 sets a full read
* in row 2, and one of six times full swing at the end of row 2 drives pd below 0 V, where its
* junction holds it, for row 3. Row 4 reads dark again.
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd light 0 photodiode iph={iph}
vlight light 0 pwl(0 0
+ {1*t_row+t_light} 0 {1*t_row+t_light+edge_light} 1 {1*t_row+t_light+w_light} 1 {1*t_row+t_light+w_light+edge_light} 0
+ {2*t_row+t_light} 0 {2*t_row+t_light+edge_light} {saturation} {2*t_row+t_light+w_light} {saturation}
+ {2*t_row+t_light+w_light+edge_light} 0)
xcolumn col 0 cparasitic c={c_col}

* CHANNEL
xchannel col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={w_next} l={w_next}  ; next stage's sampling capacitor

.control
option numdgt=8
tran 5n 40u

* READS
* rows 1 to 4 are dark, full, saturated and dark again
let row = 1
while row < 5
  let start = row * t_row_c
  let signal_at = start + t_phr_c - 20n
  let reset_at = start + t_phs_c - 20n
  let hold_at = start + t_hold_c
  meas tran sig_col find v(col) at=$&signal_at
  meas tran rst_col find v(col) at=$&reset_at
  meas tran held find v(out) at=$&hold_at
  if row = 1
    let dark_sig = sig_col
    let dark_rst = rst_col
    let dark_out = held
  end
  if row = 2
    let full_sig = sig_col
    let full_rst = rst_col
    let full_out = held
  end
  if row = 3
    let saturated_sig = sig_col
    let saturated_rst = rst_col
    let saturated_out = held
  end
  if row = 4
    let recovered_sig = sig_col
    let recovered_rst = rst_col
    let recovered_out = held
  end
  let row = row + 1
end
let saturated_start = 3 * t_row_c
let saturated_end = 4 * t_row_c
meas tran col_low min v(col) from=$&saturated_start to=$&saturated_end
meas tran pd_low min v(pd)

* READ FIGURES
* The clamp level is the column at the signal sample of the saturated row. The dark read after it
* starts from the saturated row's reset, so its column difference carries the pixel's reset lag
* (which a full read leaves as well). The channel's own recovery error is the change of the held
* output less four times the change of the column difference, referred to the column.
let col_dark_v = dark_sig
let col_full_v = full_sig
let col_signal_full_v = (full_rst - full_sig) - (dark_rst - dark_sig)
let clamp_level_v = saturated_sig
let col_min_saturated_v = col_low
let pd_min_v = pd_low
let col_reset_shift_full_mv = 1000 * (full_rst - dark_rst)
let col_reset_shift_saturated_mv = 1000 * (saturated_rst - dark_rst)
let col_difference_dark_mv = 1000 * (dark_rst - dark_sig)
let col_difference_recovered_mv = 1000 * (recovered_rst - recovered_sig)
let out_dark_v = dark_out
let out_full_v = full_out
let out_saturated_v = saturated_out
let out_recovered_v = recovered_out
let recovery_shift_mv = 1000 * (recovered_out - dark_out)
let recovery_error_col_mv = recovery_shift_mv / 4 + col_difference_recovered_mv - col_difference_dark_mv
print col_dark_v col_full_v col_signal_full_v clamp_level_v col_min_saturated_v pd_min_v
print col_reset_shift_full_mv col_reset_shift_saturated_mv col_difference_dark_mv col_difference_recovered_mv
print out_dark_v out_full_v out_saturated_v out_recovered_v recovery_shift_mv recovery_error_col_mv

* DEVICE VOLTAGES
* every node voltage goes to stress.raw, from which the post script takes each device's peaks
set filetype=binary
write stress.raw
.endc
.end
