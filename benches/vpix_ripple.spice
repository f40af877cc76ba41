caycol vpix ripple: full reads with 20 mV, 100 kHz on vpix at four phases
.include row.spice
.include photodiode.spice
.include ../circuits/core.spice
.include ../circuits/caycol.spice

.param ripple_amplitude=20m ripple_frequency=100k
.param iph=4.3 ripple_on=0 phase=0
.csparam t_row_c={t_row} t_hold_c={t_hold} ripple_amplitude_c={ripple_amplitude}

* SUPPLIES AND DRIVERS
* vpix alone carries the ripple; its phase is taken at the start of row 0
vdd vdda 0 {vdd}
vclk vclk 0 {vclk}
vpix vpix 0 sin({vpix} {ripple_on*ripple_amplitude} {ripple_frequency} 0 0 {phase})
ibias_src vdda ibias {ibias}
xdrivers rs rst phr phs vref 0 row_drivers
xcode trim4 trim3 trim2 trim1 trim0 0 trim_steps

* PIXEL AND COLUMN
* row 0 resets the pixel and its exposure sets the full read of row 1
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd light 0 photodiode iph={iph}
vlight light 0 pwl(0 0 {t_light} 0 {t_light+edge_light} 1 {t_light+w_light} 1
+ {t_light+w_light+edge_light} 0)
xcolumn col 0 cparasitic c={c_col}

* CHANNEL
xchannel col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={w_next} l={w_next}  ; next stage's sampling capacitor

.control
option numdgt=8
let when = t_row_c + t_hold_c

* QUIET READ
* levels are kept as strings because every tran opens a new plot
tran 5n 16u
meas tran quiet find v(out) at=$&when
set quiet_level = "$&quiet"

* RIPPLED READS
alterparam ripple_on = 1
foreach angle 0 90 180 270
  alterparam phase = $angle
  reset
  tran 5n 16u
  meas tran held find v(out) at=$&when
  let change_mv = 1000 * (held - $quiet_level) / 4
  set change_$angle = "$&change_mv"
end

* REJECTION
* changes of the held output over the nominal gain of 4, so referred to the column line. The error
* is the fitted amplitude plus the mean, because the worst of four phases can read 3 dB too good.
let change_0_mv = $change_0
let change_90_mv = $change_90
let change_180_mv = $change_180
let change_270_mv = $change_270
let amplitude_mv = sqrt(((change_0_mv - change_180_mv) / 2)^2 + ((change_90_mv - change_270_mv) / 2)^2)
let mean_mv = (change_0_mv + change_90_mv + change_180_mv + change_270_mv) / 4
let ripple_error_mv = amplitude_mv + abs(mean_mv)
let rejection_db = 20 * log10(1000 * ripple_amplitude_c / ripple_error_mv)
print change_0_mv change_90_mv change_180_mv change_270_mv ripple_error_mv rejection_db
.endc
.end
