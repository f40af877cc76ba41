caycol vpix ripple: dark and full reads with ripple on vpix at four phases
.include row.spice
.include photodiode.spice
.include ../circuits/core.spice
.include ../circuits/caycol.spice

* RIPPLE
* The amplitude is set here alone. Each rippled run measures it back from vpix, and the post script
* takes it from there.
.param ripple_amplitude=20m ripple_frequency=100k
.param iph=4.3 ripple_on=0 phase=0
.csparam t_row_c={t_row} t_hold_c={t_hold}

* SUPPLIES AND DRIVERS
* vpix alone carries the ripple; its phase is taken at the start of row 0
vdd vdda 0 {vdd}
vclk vclk 0 {vclk}
vpix vpix 0 sin({vpix} {ripple_on*ripple_amplitude} {ripple_frequency} 0 0 {phase})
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
let dark_at = t_row_c + t_hold_c
let full_at = 2*t_row_c + t_hold_c
let stop = full_at + 100n

* QUIET READS
* A 10 ns step is enough for the held levels, because runs at 2.5 to 20 ns agreed within 0.2 dB,
* and it keeps the three-row bench near the CPU time of two rows at 5 ns. The levels are kept as
* strings because every tran opens a new plot.
tran 5n $&stop 0 10n
meas tran quiet_dark find v(out) at=$&dark_at
meas tran quiet_full find v(out) at=$&full_at
set quiet_dark_level = "$&quiet_dark"
set quiet_full_level = "$&quiet_full"

* RIPPLED READS
* each change of the held output is referred to the column line by the nominal gain of 4. The
* ripple is half the swing of vpix over rows 1 and 2, which span more than one period.
echo "# phase_deg ripple_mv change_mv" > ripple_dark.txt
echo "# phase_deg ripple_mv change_mv" > ripple_full.txt
alterparam ripple_on = 1
foreach angle 0 90 180 270
  alterparam phase = $angle
  reset
  tran 5n $&stop 0 10n
  meas tran held_dark find v(out) at=$&dark_at
  meas tran held_full find v(out) at=$&full_at
  meas tran vpix_top max v(vpix) from=$&t_row_c to=$&stop
  meas tran vpix_bottom min v(vpix) from=$&t_row_c to=$&stop
  let ripple_mv = 1000 * (vpix_top - vpix_bottom) / 2
  let dark_mv = 1000 * (held_dark - $quiet_dark_level) / 4
  let full_mv = 1000 * (held_full - $quiet_full_level) / 4
  echo "$angle $&ripple_mv $&dark_mv" >> ripple_dark.txt
  echo "$angle $&ripple_mv $&full_mv" >> ripple_full.txt
  print dark_mv full_mv
end
.endc
.end
