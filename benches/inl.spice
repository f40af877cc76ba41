caycol inl: nine exposures from dark to full swing
.include row.spice
.include photodiode.spice
.include ../circuits/core.spice
.include ../circuits/caycol.spice

.param iph=4.3 scale=1
.csparam t_row_c={t_row} t_phr_c={t_phr} t_phs_c={t_phs} t_hold_c={t_hold} iph_c={iph}

* SUPPLIES AND DRIVERS
vdd vdda 0 {vdd}
vclk vclk 0 {vclk}
vpix vpix 0 {vpix}
ibias_src vdda ibias {ibias}
xdrivers rs rst phr phs vref 0 row_drivers
xcode trim4 trim3 trim2 trim1 trim0 0 trim_steps

* PIXEL AND COLUMN
* row 0 resets the pixel; the exposure at the end of row k sets the read of row k + 1, in steps of
* one eighth of full swing from dark
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd light 0 photodiode iph={iph*scale}
vlight light 0 pwl(0 0
+ {1*t_row+t_light} 0 {1*t_row+t_light+edge_light} 0.125 {1*t_row+t_light+w_light} 0.125 {1*t_row+t_light+w_light+edge_light} 0
+ {2*t_row+t_light} 0 {2*t_row+t_light+edge_light} 0.250 {2*t_row+t_light+w_light} 0.250 {2*t_row+t_light+w_light+edge_light} 0
+ {3*t_row+t_light} 0 {3*t_row+t_light+edge_light} 0.375 {3*t_row+t_light+w_light} 0.375 {3*t_row+t_light+w_light+edge_light} 0
+ {4*t_row+t_light} 0 {4*t_row+t_light+edge_light} 0.500 {4*t_row+t_light+w_light} 0.500 {4*t_row+t_light+w_light+edge_light} 0
+ {5*t_row+t_light} 0 {5*t_row+t_light+edge_light} 0.625 {5*t_row+t_light+w_light} 0.625 {5*t_row+t_light+w_light+edge_light} 0
+ {6*t_row+t_light} 0 {6*t_row+t_light+edge_light} 0.750 {6*t_row+t_light+w_light} 0.750 {6*t_row+t_light+w_light+edge_light} 0
+ {7*t_row+t_light} 0 {7*t_row+t_light+edge_light} 0.875 {7*t_row+t_light+w_light} 0.875 {7*t_row+t_light+w_light+edge_light} 0
+ {8*t_row+t_light} 0 {8*t_row+t_light+edge_light} 1.000 {8*t_row+t_light+w_light} 1.000 {8*t_row+t_light+w_light+edge_light} 0)
xcolumn col 0 cparasitic c={c_col}

* CHANNEL
xchannel col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={w_next} l={w_next}  ; next stage's sampling capacitor

.control
option numdgt=8

* READS
* rows 1 to 9; the exposure is rescaled and the reads repeated only if the largest column
* difference lies outside 0.45 to 0.55 V
let attempt = 0
let span_scale = 1
let top_error = 1
while attempt < 3
  alterparam scale = $&span_scale
  reset
  * the output clamp's current is read at the full read's held output, the lowest level of a read;
  * reset drops the save of a device vector, so it is renewed before every run
  save v(col) v(out) @n.xchannel.xcds.xoclamp.nsg13_hv_nmos[ids]
  tran 5n 80u
  echo "# column_difference_v held_output_v" > inl_points.txt
  let row = 1
  while row < 10
    let start = row * t_row_c
    let a = start + t_phr_c - 20n
    let b = start + t_phs_c - 20n
    let h = start + t_hold_c
    meas tran vsig find v(col) at=$&a
    meas tran vrst find v(col) at=$&b
    meas tran held find v(out) at=$&h
    let difference = vrst - vsig
    if row = 1
      let dark_difference = difference
    end
    if row = 9
      meas tran clamp_at_floor find @n.xchannel.xcds.xoclamp.nsg13_hv_nmos[ids] at=$&h
    end
    echo "$&difference $&held" >> inl_points.txt
    let row = row + 1
  end
  let top = difference - dark_difference
  let top_error = abs(top - 0.5)
  if top_error < 0.05
    break
  end
  let span_scale = span_scale * 0.5 / top
  let attempt = attempt + 1
end
print top
let out_floor_v = held
let clamp_at_floor_na = 1e9*abs(clamp_at_floor)
print out_floor_v clamp_at_floor_na
.endc
.end
