caycol trim: dark level at codes 0, 15, 16 and 31
.include row.spice
.include photodiode.spice
.include ../circuits/core.spice
.include ../circuits/caycol.spice

.csparam vdd_c={vdd} vref_c={vref} t_row_c={t_row} t_hold_c={t_hold}

* SUPPLIES AND DRIVERS
vdd vdda 0 {vdd}
vclk vclk 0 {vclk}
vpix vpix 0 {vpix}
ibias_src vdda ibias {ibias}
xdrivers rs rst phr phs vref 0 row_drivers
xcode trim4 trim3 trim2 trim1 trim0 0 trim_steps c1=0 c2=15 c3=16 c4=31

* PIXEL AND COLUMN
* row 0 resets the pixel and rows 1 to 4 read it dark, one code each
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd 0 0 photodiode
xcolumn col 0 cparasitic c={c_col}

* CHANNEL
xchannel col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={w_next} l={w_next}  ; next stage's sampling capacitor

.control
option numdgt=8
tran 5n 40u

* DARK LEVELS
* each dark level is referred to the column line by the nominal gain of 4, positive when out is
* above vref
let row = 1
let level = vector(4)
while row < 5
  let when = row * t_row_c + t_hold_c
  meas tran held find v(out) at=$&when
  let level[row - 1] = 1000 * (held - vref_c) / 4
  let row = row + 1
end

* FIGURES
* each span runs from zero dark offset to the dark level at an end code, so the systematic offset
* counts against it
let span_low_mv = -level[0]
let span_high_mv = level[3]
let lsb_mv = level[2] - level[1]
let mid_offset_mv = level[2]
print span_low_mv span_high_mv lsb_mv mid_offset_mv
.endc
.end
