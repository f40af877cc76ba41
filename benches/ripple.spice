caycol ripple: full reads with 20 mV, 100 kHz on vdda at four phases
.include row.spice
.include photodiode.spice
.include ../circuits/core.spice
.include ../circuits/caycol.spice

.param iph=4.3 ripple=0 phase=0
.csparam t_row_c={t_row} t_hold_c={t_hold}

* SUPPLIES AND DRIVERS
* vdda alone carries the ripple; its phase is taken at the start of row 0
vdd vdda 0 sin({vdd} {ripple} 100k 0 0 {phase})
vclk vclk 0 {vclk}
vpix vpix 0 {vpix}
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
tran 5n 16u
meas tran quiet find v(out) at=$&when
set quiet_level = "$&quiet"

* RIPPLED READS
* each change of the held output is referred to the column line by the nominal gain of 4; the
* quiet level is kept as a string because every tran opens a new plot
echo "# phase_deg change_mv" > ripple_changes.txt
foreach angle 0 90 180 270
  alterparam ripple = 20m
  alterparam phase = $angle
  reset
  tran 5n 16u
  meas tran held find v(out) at=$&when
  let change_mv = 1000 * (held - $quiet_level) / 4
  echo "$angle $&change_mv" >> ripple_changes.txt
  print change_mv
end
.endc
.end
