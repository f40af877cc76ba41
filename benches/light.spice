caycol light: a full read with the light left on through the row
.include row.spice
.include photodiode.spice
.include ../circuits/core.spice
.include ../circuits/caycol.spice

.param iph=0.65
.csparam t_row_c={t_row} t_rst_c={t_rst} w_rst_c={w_rst} t_phs_c={t_phs} edge_row_c={edge_row}

* SUPPLIES AND DRIVERS
vdd vdda 0 {vdd}
vclk vclk 0 {vclk}
vpix vpix 0 {vpix}
ibias_src vdda ibias {ibias}
xdrivers rs rst phr phs vref 0 row_drivers
xcode trim4 trim3 trim2 trim1 trim0 0 trim_steps

* PIXEL AND COLUMN
* the light starts where the read bench's exposure does and never ends; at 0.65 nA it would take the
* column through its full swing in about 16 us
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd light 0 photodiode iph={iph}
vlight light 0 pwl(0 0 {t_light} 0 {t_light+edge_light} 1)
xcolumn col 0 cparasitic c={c_col}

* CHANNEL
xchannel col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={w_next} l={w_next}  ; next stage's sampling capacitor

.control
option numdgt=8
tran 5n 16u

* COLUMN RAMP
* from the end of the rst pulse to 20 ns before phs opens, in the read of row 1
let a = t_row_c + t_rst_c + w_rst_c + edge_row_c
let b = t_row_c + t_phs_c - 20n
meas tran after_reset find v(col) at=$&a
meas tran before_phs find v(col) at=$&b
let col_ramp_mv = 1000 * (after_reset - before_phs)
print col_ramp_mv

* SETTLING WAVEFORM
let t_start = t_row_c + t_rst_c + edge_row_c / 2
echo "# t_start t_end" > settle_window.txt
echo "$&t_start $&b" >> settle_window.txt
wrdata waveforms.dat v(col) v(out)
.endc
.end
