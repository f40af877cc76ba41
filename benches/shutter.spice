caycol shutter: dark level after a frame reset with rs low
.include row.spice
.include photodiode.spice
.include ../circuits/core.spice
.include ../circuits/caycol.spice

.param select_first=1
.csparam vref_c={vref} t_row_c={t_row} t_hold_c={t_hold}

* SUPPLIES AND DRIVERS
vdd vdda 0 {vdd}
vclk vclk 0 {vclk}
vpix vpix 0 {vpix}
ibias_src vdda ibias {ibias}
xdrivers rs rst phr phs vref 0 row_drivers rs_first={select_first}
xcode trim4 trim3 trim2 trim1 trim0 0 trim_steps

* PIXEL AND COLUMN
* row 0 resets the pixel, with rs high (rolling reset) or low (shutter reset); row 1 reads it dark
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd 0 0 photodiode
xcolumn col 0 cparasitic c={c_col}

* CHANNEL
xchannel col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={w_next} l={w_next}  ; next stage's sampling capacitor

.control
option numdgt=8
let when = t_row_c + t_hold_c
tran 5n 16u
meas tran rolling find v(out) at=$&when
set rolling_level = "$&rolling"
alterparam select_first = 0
reset
tran 5n 16u
meas tran shutter find v(out) at=$&when
let shutter_shift_mv = 1000 * (shutter - $rolling_level) / 4
print shutter_shift_mv
.endc
.end
