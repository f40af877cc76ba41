caycol read: a dark and a full-swing read
.include row.spice
.include photodiode.spice
.include ../circuits/core.spice
.include ../circuits/caycol.spice

.param iph=4.3
.csparam vdd_c={vdd} vpix_c={vpix} vref_c={vref}
.csparam t_row_c={t_row} t_phr_c={t_phr} t_rst_c={t_rst} t_phs_c={t_phs} t_hold_c={t_hold}
.csparam edge_row_c={edge_row} iph_c={iph}

* SUPPLIES AND DRIVERS
vdd vdda 0 {vdd}
vclk vclk 0 {vclk}
vpix vpix 0 {vpix}
ibias_src vdda ibias {ibias}
xdrivers rs rst phr phs vref 0 row_drivers
xcode trim4 trim3 trim2 trim1 trim0 0 trim_steps

* PIXEL AND COLUMN
* row 0 resets the pixel, row 1 reads it dark, and the exposure at the end of row 1 sets row 2
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd light 0 photodiode iph={iph}
vlight light 0 pwl(0 0 {t_row+t_light} 0 {t_row+t_light+edge_light} 1 {t_row+t_light+w_light} 1
+ {t_row+t_light+w_light+edge_light} 0)
xcolumn col 0 cparasitic c={c_col}

* CHANNEL
xchannel col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={w_next} l={w_next}  ; next stage's sampling capacitor

.control
option numdgt=8

* EXPOSURE SEARCH
* the photocurrent is rescaled until the column difference of the full read is 0.5 V within 1 mV
let light_na = iph_c
let attempt = 0
let error_v = 1
while attempt < 4
  alterparam iph = $&light_na
  reset
  tran 5n 24u
  let t1 = t_row_c
  let t2 = 2*t_row_c
  let a1 = t1 + t_phr_c - 20n
  let b1 = t1 + t_phs_c - 20n
  let h1 = t1 + t_hold_c
  let a2 = t2 + t_phr_c - 20n
  let b2 = t2 + t_phs_c - 20n
  let h2 = t2 + t_hold_c
  meas tran sig_dark find v(col) at=$&a1
  meas tran rst_dark find v(col) at=$&b1
  meas tran pre_dark find v(out) at=$&b1
  meas tran out_dark find v(out) at=$&h1
  meas tran sig_full find v(col) at=$&a2
  meas tran rst_full find v(col) at=$&b2
  meas tran out_full find v(out) at=$&h2
  let dcol_dark = rst_dark - sig_dark
  let dcol_full = rst_full - sig_full
  let signal = dcol_full - dcol_dark
  let error_v = abs(signal - 0.5)
  if error_v < 1m
    break
  end
  let light_na = light_na * 0.5 / signal
  let attempt = attempt + 1
end

* FIGURES
let swing_v = out_dark - out_full
let gain = swing_v / signal
let col_signal_v = signal
let out_dark_v = out_dark
let out_full_v = out_full
let col_dark_v = sig_dark
let pedestal_mv = 1000 * (out_dark - pre_dark)
let exposure_na = light_na
meas tran ivdd avg i(vdd) from=$&t1 to=$&t2
meas tran ivpix avg i(vpix) from=$&t1 to=$&t2
let power_uw = -1e6 * (vdd_c * ivdd + vpix_c * ivpix)
print swing_v gain col_signal_v out_dark_v out_full_v col_dark_v pedestal_mv power_uw exposure_na

* SETTLING WAVEFORM
* the post script finds settle_us from the full read, from the rst edge to 20 ns before phs opens
let t_start = t2 + t_rst_c + edge_row_c / 2
let t_end = b2
echo "# t_start t_end" > settle_window.txt
echo "$&t_start $&t_end" >> settle_window.txt
wrdata waveforms.dat v(col) v(out)
.endc
.end
