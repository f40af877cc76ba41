caycol noise: read noise estimate from .noise and computed sampling kTC
.include row.spice
.include photodiode.spice
.include ../circuits/core.spice
.include ../circuits/caycol.spice

.csparam vclk_c={vclk} t_phr_c={t_phr} t_phs_c={t_phs} t_hold_c={t_hold}

* SUPPLIES AND STATIC LEVELS
* rst stays high so that pd sits at vpix in every operating point
vdd vdda 0 {vdd}
vclk vclk 0 {vclk}
vpix vpix 0 {vpix}
ibias_src vdda ibias {ibias}
vrs rs 0 {vrow}
vrst rst 0 {vrow}
vphr phr_src 0 {vclk}
rphr phr_src phr {r_clk}
vphs phs_src 0 {vclk}
rphs phs_src phs {r_clk}
vref_src ref_src 0 dc {vref} ac 1
rref ref_src vref {r_ref}
xcode trim4 trim3 trim2 trim1 trim0 0 trim_steps

* PIXEL AND COLUMN
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd 0 0 photodiode
xcolumn col 0 cparasitic c={c_col}
icol_probe 0 col dc 0 ac 0

* CHANNEL
xchannel col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={w_next} l={w_next}  ; next stage's sampling capacitor

* ISLAND DC PATH
* With phr low the island floats, and the operating point can latch the OTA at a rail. A noiseless
* 1 GOhm path from out to the island holds the dark level. Against Cf it is 1/80 of the admittance
* at 50 kHz, the bottom of the band, and the 1 kHz gain is corrected for it.
rdc_island out xchannel.inn 1e9 noisy=0

* PROBES
* one Cs or Cf unit as drawn in cds_stage, for its value at the corner
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=12.88u l=12.88u
btemp celsius 0 v=temper

.control
* KLU breaks .noise
option sparse
option numdgt=6

* BANDS
* 50 kHz is 1/(2 pi 3 us). Below it the CDS interval cancels slow noise, and the slow-noise step
* weights that band exactly. 1 GHz is over ten times the reset loop's unity-gain frequency.
set bandwidth = ( dec 20 50k 1g )
set low_band = ( dec 20 1 50k )

* EXCLUDED DEVICES
* The device totals of the kit's OSDI models are not the sum of their sources, so the sources are
* summed. The switches have their own kTC terms and the column its own term.
set psp_sources = ( flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell )
set switches = ( xchannel.xcds.xsrst_p.nsg13_hv_pmos xchannel.xcds.xsrst_n.nsg13_hv_nmos xchannel.xcds.xsin_n.nsg13_hv_nmos xchannel.xcds.xsin_p.nsg13_hv_pmos )
set column = ( xpixel.xreset.nsg13_hv_nmos xpixel.xfollow.nsg13_hv_nmos xpixel.xselect.nsg13_hv_nmos xchannel.xload.xcas.nsg13_hv_nmos xchannel.xload.xsink.nsg13_hv_nmos )
set checks_ok = 1

* AMPLIFY CONFIGURATION
* phr low, phs high: out/vref at 1 kHz is the noise gain 1 + (Cs + Cp)/Cf, and the island
* noise is the OTA noise that S_in freezes at phs. The real part of 1/(gain - 1) is Cf/(Cs + Cp)
* whatever the island DC path.
alter vphr = 0
op
let offset = abs(v(out) - v(xchannel.inn))
if offset > 20m
  echo "check failed: amplify operating point off the dark level"
  set checks_ok = 0
end
let celsius_op = v(celsius)
set celsius = "$&celsius_op"
ac lin 1 1k 1k
let gain_amp = 1 + 1/real(1/(v(out)/v(vref) - 1))
let unit_f = imag(-i(vunit))/(2*pi*1k)
set gain_amp = "$&gain_amp"
set unit_f = "$&unit_f"

noise v(xchannel.inn) vref_src $bandwidth 1
let removed = 0
foreach dev $switches $column
  foreach src $psp_sources
    let removed = removed + onoise_total_n.{$dev}_{$src}^2
  end
end
let ota_amp = onoise_total^2 - removed
if ota_amp <= 0
  echo "check failed: amplify island noise not above the excluded devices"
  set checks_ok = 0
end
let ota_amp = sqrt(abs(ota_amp))
set ota_amp = "$&ota_amp"
setplot previous
set amplify_plot = $curplot

* RESET CONFIGURATION
* phr and phs high: the OTA in unity gain through S_rst, the island noise frozen at phr
alter vphr = $&vclk_c
op
noise v(xchannel.inn) vref_src $bandwidth 1
let removed = 0
foreach dev $switches $column
  foreach src $psp_sources
    let removed = removed + onoise_total_n.{$dev}_{$src}^2
  end
end
let ota_reset = onoise_total^2 - removed
if ota_reset <= 0
  echo "check failed: reset island noise not above the excluded devices"
  set checks_ok = 0
end
* a fully-on switch must add noise, never take it away (nan fails too)
foreach dev xchannel.xcds.xsrst_p.nsg13_hv_pmos xchannel.xcds.xsin_n.nsg13_hv_nmos
  let thermal = onoise_total_n.{$dev}_idid
  if thermal > 0
  else
    echo "check failed: $dev gives no positive channel noise"
    set checks_ok = 0
  end
end
let ota_reset = sqrt(abs(ota_reset))
set ota_reset = "$&ota_reset"
setplot previous
set reset_plot = $curplot

noise v(xchannel.inn) vref_src $low_band
setplot previous
set island_plot = $curplot
setplot const

* HOLD CONFIGURATION
* phr and phs low: out as the next stage samples it, and the column on its own wire
alter vphr = 0
alter vphs = 0
op
let offset = abs(v(out) - v(xchannel.inn))
if offset > 20m
  echo "check failed: hold operating point off the dark level"
  set checks_ok = 0
end
noise v(out) vref_src $bandwidth
let hold = onoise_total
set hold = "$&hold"
setplot previous
set hold_plot = $curplot

noise v(col) vref_src $bandwidth 1
let column_pow = onoise_total^2
foreach src $psp_sources
  let column_pow = column_pow - onoise_total_n.xpixel.xreset.nsg13_hv_nmos_{$src}^2
end
if column_pow <= 0
  echo "check failed: column noise not above the pixel reset device"
  set checks_ok = 0
end
let column_rms = sqrt(abs(column_pow))
set column_rms = "$&column_rms"

noise v(col) vref_src $low_band
setplot previous
set column_plot = $curplot
setplot const

alter vref_src acmag = 0
alter icol_probe acmag = 1
ac lin 1 1meg 1meg
let c_column = imag(1/v(col))/(2*pi*1meg)
set c_column = "$&c_column"

* CAPACITANCES
* Cs is four units and Cf one, so Cp = Cf (gain_amp - 5)
let cf = $unit_f
let cs = 4*cf
let cp = cf*($gain_amp - 5)
let c_col = $c_column
let kt = 1.380649e-23*($celsius + 273.15)

* TERMS
* every term in uV rms at the column line; out divides by Cs/Cf = 4
* reset: island noise frozen at phr, times (Cs + Cp)/Cf at out
* amplify: island noise frozen at phs, times Cs/Cf at out
* island kTC: q^2 = kT (Cs + Cf + Cp) when S_rst opens, with col and out as AC grounds; q/Cs
* S_in kTC: q^2 = kT Cs Ccol/(Cs + Ccol) on Cs, taken at phr (the island freezes it) and again
* at phs, so twice
* column: follower and load at col, less the pixel reset device, sampled at phr and phs
* hold: out as the next stage samples it
let noise_reset_uv = 1e6*$ota_reset*(cs + cp)/cs
let noise_amplify_uv = 1e6*$ota_amp
let noise_island_ktc_uv = 1e6*sqrt(kt*(cs + cf + cp))/cs
let noise_sin_ktc_uv = 1e6*sqrt(2*kt*cs*c_col/(cs + c_col))/cs
let noise_column_uv = 1e6*sqrt(2)*$column_rms
let noise_hold_uv = 1e6*$hold/4

* SLOW NOISE
* Below 50 kHz the samples are correlated. The island spectrum takes the exact weight of
* a3 e(hold) + a2 e(phs) - a1 e(phr), which is 1 at 0 Hz (the OTA offset at out), and the column
* that of its two samples. Both spectra are whole totals, which is pessimistic.
let a1 = (cs + cp)/cf
let a2 = cs/cf
let a3 = (cf + cp)/cf
let low_f = {$island_plot}.frequency
let w = 2*pi*low_f
let real_part = a3*cos(w*t_hold_c) + a2*cos(w*t_phs_c) - a1*cos(w*t_phr_c)
let imag_part = a3*sin(w*t_hold_c) + a2*sin(w*t_phs_c) - a1*sin(w*t_phr_c)
let weighted = {$island_plot}.onoise_spectrum^2*(real_part^2 + imag_part^2)/16
let weighted = weighted + {$column_plot}.onoise_spectrum^2*4*sin(w*(t_phs_c - t_phr_c)/2)^2
* log grid, trapezoid rule
let step = ln(10)/20
let points = length(weighted)
let integrand = weighted*low_f
let slow_pow = step*(mean(integrand)*points - (integrand[0] + integrand[points - 1])/2)
let noise_flicker_uv = 1e6*sqrt(slow_pow)

* DENSITIES
wrdata noise_density.dat {$reset_plot}.onoise_spectrum {$amplify_plot}.onoise_spectrum {$hold_plot}.onoise_spectrum
wrdata noise_density_low.dat {$island_plot}.onoise_spectrum

* FIGURES
let read_noise_uv = sqrt(noise_reset_uv^2 + noise_amplify_uv^2 + noise_island_ktc_uv^2 + noise_sin_ktc_uv^2 + noise_column_uv^2 + noise_hold_uv^2 + noise_flicker_uv^2)
let cp_ff = 1e15*cp
print noise_reset_uv noise_amplify_uv noise_island_ktc_uv noise_sin_ktc_uv noise_column_uv noise_hold_uv noise_flicker_uv cp_ff
echo "read noise: an estimate from .noise of static switch states plus computed sampling kTC"
if $checks_ok
  print read_noise_uv
else
  echo "read_noise_uv withheld: a noise check failed"
end
.endc
.end
