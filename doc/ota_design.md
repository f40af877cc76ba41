# OTA design

The OTA (circuits/ota.spice) is a two-stage Miller amplifier of sg13_hv devices. An NMOS pair with a PMOS current-mirror load drives a PMOS common-source second stage with an NMOS sink. A triode NMOS sits in the source of each side of the pair, so the pair's transconductance Gm follows those devices more than the pair itself. NMOS cascodes sit on the pair's drains with their gates on vgdeg, the degeneration diode's node, which follows the tail, so both halves of the pair see equal drain voltages whatever tdp and tdn do. The tail is a plain NMOS sink without a cascode. A PMOS clamp from the first-stage output tdn to vssa takes the mirror's current once tdn comes within about 0.4 V of vdda in overload. Compensation is Cc (cap_cmim) in series with the nulling resistor Rz (rppd) from tdn to out.

The OTA also holds the channel's bias. The ibias diode makes vbn for every NMOS sink. A PMOS diode fed from vbn makes vbp, and two 1:1 PMOS copies of it feed the diode that makes the cascode bias vbc and the diode that sets the gate drive of the triode devices (the feed). The trim DAC (circuits/trim_dac.spice) sinks binary groups of 250 nA units, which NMOS switches steer on the low side into two sum nodes, and NMOS cascodes carry the sum nodes up to the mirror's diode node tdp and to tdn. The OTA and the DAC form the core (circuits/core.spice), which is drawn (layout/core.tcl) and runs extracted in every channel bench.

The lecture notes' names are kept: M1 and M2 for the pair (M1 on inn, which reaches tdp through its cascode), M3 and M4 for the mirror (M3 the diode on tdp), M5 for the tail, M6 and M7 for the triode devices. M8 is their diode, M9 the second stage and M10 its sink.

## Devices

W is the total width of all fingers. Currents are those given in the files' own comments at tt, and a device in series with one of them carries the same current.

| instance | type | W/L (um) | fingers | current (uA) | role |
|---|---|---|---|---|---|
| xbias | nmos | 3/2 | 1 | 5 | ibias diode at 0.27 V overdrive, makes vbn, unit of every vbn mirror |
| xbias_link | rppd | 2/4 | | none | 0.5 kOhm from ibias to vbn |
| xpbias_sink | nmos | 0.5/2 | 1 | 1.22 | sinks the vbp branch, without a cascode |
| xpbias | pmos | 40/10 | 4 | 1.22 | PMOS diode in weak inversion, makes vbp |
| xcas_src | pmos | 40/10 | 4 | 1.22 | feeds the vbc diode |
| xcas_diode | nmos | 0.3/6 | 1 | 1.22 | makes vbc, 1.28 V |
| xdeg_src | pmos | 40/10 | 4 | 1.22 | feed of M8, in weak inversion, about 190 MOhm in place |
| xdeg_ref (M8) | nmos | 0.8/5 | 1 | 1.22 | diode from the tail node at 0.44 V overdrive, makes vgdeg |
| xin_n1, xin_n2 (M1) | nmos | 28/2 each | 4 each | 6.3 each, 12.6 a side | input pair, inn side, cross-quad, 95 uS each half |
| xin_p1, xin_p2 (M2) | nmos | 28/2 each | 4 each | 6.3 each, 12.6 a side | input pair, inp side, cross-quad |
| xdeg_n1, xdeg_n2, xdeg_p1, xdeg_p2 (M6, M7) | nmos | 2.8/1 each | 1 each | 6.3 each | triode source degeneration at 45 mV, 127 uS each |
| xtail (M5) | nmos | 15.6/2 | 2 | 26.6 | tail, the pair's 25.2 and M8's 1.22, about 1.2 MOhm without a cascode |
| xpair_cas_n, xpair_cas_p | nmos | 20/0.5 | 4 | 12.6 | pair cascodes, gates on vgdeg, from d1 to tdp and d2 to tdn |
| xload_d (M3) | pmos | 9/1 | 1 | 17 | mirror diode on tdp: one side of the pair and the 16 units on tdp at code 16, gm 92 uS |
| xload (M4) | pmos | 9/1 | 1 | 17 at code 16 | mirror output on tdn |
| xout (M9) | pmos | 16/0.8 | 2 | 38.5 | second stage, at the mirror's VSG, so tdn sits within a few mV of tdp |
| xsink (M10) | nmos | 22/2 | 4 | 38.5 | second-stage sink, slews 2 pF plus Cc at 11 V/us |
| xbl_src | pmos | 0.3/4 | 1 | 0.73 | diode at 1.41 V VSG, makes the clamp bias vbl |
| xbl_sink | nmos | 0.3/2 | 1 | 0.73 | sinks the vbl branch |
| xclamp | pmos | 10/0.5 | 1 | 0.2 pA in reads | overload clamp from tdn to vssa, gate on vbl |
| xnull (Rz) | rppd | 1/36 | | | 9.4 kOhm, near 2/gm9 |
| xcomp (Cc) | cap_cmim | 29.4 x 29.4 | | | 1.3 pF |
| xref_sink | nmos | 0.9/2 | 1 | 1.5 | DAC reference, 0.3 of ibias |
| xref_cas | nmos | 0.9/1 | 1 | 1.5 | its cascode, gate on vbc |
| xref_pdiode | pmos | 2/2 | 1 | 1.5 | PMOS mirror diode of the reference, makes ref_p |
| xref_psrc | pmos | 2/2 | 1 | 1.5 | feeds the unit diode vbu |
| xref_diode1, xref_diode2 | nmos, 2 and 4 units | 0.4/10 each | 1 | 1.5 in all | six units as a diode in the unit array, make vbu |
| xbt_psrc | pmos | 1/2 | 1 | 0.75 | feeds the vbt branch from ref_p |
| xbt_cas | nmos | 0.4/1 | 1 | 0.75 | diode at the cascodes' density, makes vbt |
| xbt_diode | nmos | 0.5/4 | 1 | 0.75 | unit-array diode under xbt_cas |
| xbt_cap | cap_cmim | 10 x 10 | | | 0.15 pF from vbt to vssa, for power-up |
| xcas_p, xcas_n | nmos | 2/1 | 1 | 4 at code 16 | cascodes from sump to tdp and from sumn to tdn, gates on vbt |
| xunit in trim_units1 | nmos | 0.4/10 | 1 | 0.25 | unit sink, 32 instances: groups of 16, 8, 4, 2 and 1 and the mid unit on sump |
| xsw_n in trim_steer | nmos | 0.6/0.6 | 1 | group current | steers a group into sumn when its bit is set |
| xsw_p in trim_steer | nmos | 0.6/0.6 | 1 | group current | steers a group into sump when its bit is clear |
| xinv_p in trim_steer | pmos | 1/0.5 | 1 | static | bit inverter on vclk |
| xinv_n in trim_steer | nmos | 0.6/0.6 | 1 | static | bit inverter |
| xbit_hold in trim_steer | nmos | 2/2 | 1 | none | gate capacitance on bit_b, for power-up |

Each of the five groups (xsteer0 to xsteer4) has its own steering cell, and every unit is its own instance, so each draws its own mismatch. At tt in the channel (read bench's operating point, extracted core) the tail node sits at 1.43 V, the pair's sources at 1.48 V and its drains at 1.79 V, tdp and tdn at 2.31 V with tdn 2.9 mV above tdp, vbc at 1.28 V, vbt at 1.96 V and the sum nodes at 0.94 V.

## Runs

| run | command | core | figures used here |
|---|---|---|---|
| OTA | ota bench of `signoff run signoff/caycol.toml`, all five corners (`make ota` runs it alone) | extracted in the main copies, schematic in the variant copies | gm_us, a0_high_db, a0_low_db, cmrr_db, grr_db, psrr_db, psrr_100k_db, the copies' CMRR and ground rejection, feed_mohm, pair_drains_mv, first_stage_mv, matched_first_stage_mv |
| stab | stab bench of the same run | extracted | pm_reset_deg, pm_amp_deg, gbw_mhz_reset, ugf_hz_reset, ugf_hz_amp, a0_db |
| core_stab | core_stab bench of `signoff run signoff/core.toml` | extracted | pm_deg, ugf_hz |
| noise | noise bench of `signoff run signoff/caycol.toml` | extracted | read_noise_uv, noise_reset_uv, cp_ff |
| trim | trim bench of the same run | extracted | lsb_mv, span_low_mv, span_high_mv |
| read | read bench of the same run | extracted | settle_us |

The OTA bench runs the core at trim code 16 open loop for AC. Its three main copies run the core as the channel does, extracted in this run: one with out at 2.5 V, one with out at 0.5 V, and one whose tdn is held at AC ground so that its current gives Gm. Its variant copies are schematics from benches/ota_variants.spice, which scripts/ota_variants.py writes from circuits/ota.spice and circuits/trim_dac.spice: a plain copy, a copy whose tail (xtail) is an ideal current source at the same DC current, one whose feed (xdeg_src) is ideal, one that measures the feed's resistance in place, and one with the second stage at 15.5 um, which puts tdn on tdp's level at tt (matched halves). Each variant is compared with the plain copy. In every channel bench the pixel, column load and CDS stage are schematics. Every figure below is from these runs at the corner named.

### Results by corner

OTA bench, main copies, extracted core:

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| Gm, gm_us (uS) | 99.6 | 79.8 | 105.7 | 113.2 | 79.8 |
| A0 at out = 2.5 V, a0_high_db (dB) | 93.3 | 84.7 | 90.0 | 95.4 | 84.7 |
| A0 at out = 0.5 V, a0_low_db (dB) | 89.1 | 86.2 | 89.9 | 90.1 | 86.2 |
| CMRR at 100 Hz, cmrr_db (dB) | 101.1 | 99.7 | 101.6 | 101.9 | 99.7 |
| ground rejection at 100 Hz, grr_db (dB) | 111.0 | 111.6 | 112.2 | 111.3 | 111.6 |
| supply rejection at 100 Hz, psrr_db (dB) | 98.6 | 86.8 | 93.3 | 101.6 | 86.9 |
| supply rejection at 100 kHz, psrr_100k_db (dB) | 41.4 | 38.6 | 41.1 | 43.4 | 40.3 |

OTA bench, schematic copies:

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|
| CMRR / ground rejection, plain copy (dB) | | 100.9 / 110.5 | 97.7 / 109.5 | 99.6 / 111.0 | 101.8 / 111.1 | 97.7 / 109.5 |
| CMRR / ground rejection, ideal tail (dB) | | 124.9 / 98.8 | 112.2 / 97.1 | 111.8 / 99.4 | 129.3 / 99.5 | 112.2 / 97.1 |
| rise of CMRR with an ideal tail, cmrr_tail_gain_db (dB) | at least 6 | 24.0 | 14.5 | 12.2 | 27.4 | 14.5 |
| rise of ground rejection with an ideal tail, grr_tail_gain_db (dB) | at least 6 | -11.7 | -12.4 | -11.6 | -11.6 | -12.4 |
| largest move with an ideal feed, feed_shift_db (dB) | at most 3 | 0.05 | 0.18 | 0.18 | 0.04 | 0.18 |
| CMRR / ground rejection, matched halves (dB) | | 101.3 / 111.2 | 107.0 / 117.3 | 106.2 / 114.1 | 102.0 / 111.1 | 107.0 / 117.3 |
| largest move with matched halves, matched_shift_db (dB) | at most 3 | 0.66 | 9.28 | 6.53 | 0.19 | 9.28 |
| feed resistance in place, feed_mohm (MOhm) | | 185 | 34.4 | 37.1 | 277 | 34.4 |
| pair drains apart, plain copy, pair_drains_mv (mV) | at most 10 | 0.13 | 0.04 | 0.07 | 0.19 | 0.04 |
| tdn less tdp, plain copy, first_stage_mv (mV) | | 5.4 | 1.3 | 2.3 | 8.0 | 1.3 |
| tdn less tdp, matched halves, matched_first_stage_mv (mV) | | -0.4 | -5.5 | -3.5 | 2.6 | -5.5 |

The tail sets the CMRR: an ideal tail raises it by 12.2 to 27.4 dB, and an ideal feed moves either rejection by under 0.2 dB. Ground rejection is not set by the tail. An ideal tail lowers it by about 12 dB (11.6 to 12.4 dB) at every corner, because in this bench a ground signal is a common-mode signal plus a supply signal whose path partly cancels the tail's term (doc/design_notes.md). The matched-halves copy moves the rejections by up to 9.3 dB at the hot corners (ss_hot and ss_hot_bcs), where its fixed 15.5 um second stage leaves tdn 5.5 mV below tdp; near 100 dB the rejections follow first-stage imbalances of a few mV. The rows ota_tail_ground and ota_matched_shift are missed, and both stay open in signoff/pending. doc/design_notes.md (Common-mode and ground rejection against the tail) records four designs tried. The main copies meet ota_cmrr (at least 70 dB) with 99.7 dB at the hot corners, and the plain copy's pair drains sit within 0.19 mV of each other against the 10 mV of ota_pair_drains. ss_hot and ss_hot_bcs differ only in resistors and capacitors, so their Gm, operating points and 100 Hz CMRR and ground rejection agree.

Stability, extracted core:

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs | run |
|---|---|---|---|---|---|---|
| reset-phase margin (deg) | 57.1 | 59.2 | 61.9 | 54.0 | 52.1 | stab, pm_reset_deg |
| amplify-phase margin (deg) | 87.5 | 88.7 | 89.6 | 86.5 | 86.6 | stab, pm_amp_deg |
| reset-loop gain at 100 kHz as GBW (MHz) | 12.0 | 8.60 | 11.5 | 15.1 | 10.5 | stab, gbw_mhz_reset |
| reset crossover (MHz) | 8.52 | 6.26 | 8.30 | 10.5 | 7.42 | stab, ugf_hz_reset |
| amplify crossover (MHz) | 2.07 | 1.52 | 2.02 | 2.57 | 1.80 | stab, ugf_hz_amp |
| A0 at out = 2.5 V, 1 Hz (dB) | 94.1 | 84.8 | 90.3 | 96.1 | 84.8 | stab, a0_db |
| core alone in unity gain into 2 pF, margin (deg) | 62.9 | 64.3 | 67.3 | 59.7 | 56.5 | core_stab, pm_deg |
| core alone, crossover (MHz) | 9.88 | 7.24 | 9.75 | 12.2 | 8.51 | core_stab, ugf_hz |

The stab bench reads A0 at 1 Hz and the OTA bench at 100 Hz, both on the extracted core. They differ by 0.1 to 0.7 dB, which is the dominant pole (the reset-loop GBW over A0) at 240 Hz at tt and ff_cold, 350 Hz at ss_cold and 490 to 600 Hz at the hot corners.

Channel figures that depend on the OTA, extracted core, column-referred:

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs | run |
|---|---|---|---|---|---|---|
| read noise estimate (uV) | 234.5 | 250.9 | 211.7 | 233.2 | 282.0 | noise, read_noise_uv |
| OTA noise frozen at phr (uV) | 162.4 | 174.5 | 144.3 | 161.9 | 200.8 | noise, noise_reset_uv |
| island parasitic Cp (fF) | 131.3 | 133.3 | 132.1 | 130.1 | 132.0 | noise, cp_ff |
| trim LSB, codes 15 to 16 (mV) | 1.33 | 1.59 | 1.30 | 1.20 | 1.61 | trim, lsb_mv |
| trim span below zero offset (mV) | 21.9 | 26.5 | 21.4 | 19.8 | 26.4 | trim, span_low_mv |
| trim span above zero offset (mV) | 20.6 | 24.3 | 19.6 | 18.8 | 24.4 | trim, span_high_mv |
| settling of a 2 V step to 2 mV, from the rst rise (us) | 1.01 | 1.13 | 1.02 | 0.93 | 1.04 | read, settle_us |

## Equations and their sources

The E equations are in the lecture notes, cited by translated title and section. The O equations are not in the notes and are our own.

| id | relation | source |
|---|---|---|
| E1 | SR = I_SS/C_L, the tail current over the capacitance that it charges | Differential Amplifier (lecture notes), "slew rate" |
| E2 | VIC(max) = VDD - VSG3 + VTN1 | Differential Amplifier (lecture notes), "active (current-mirror) load, differential and common-mode analysis" |
| E3 | VIC(min) = VSS + VDS5(sat) + VGS1 | the same section, with the limits of the resistor-loaded pair in "input common-mode range" |
| E4 | A = gm1/(gds2 + gds4) | Differential Amplifier (lecture notes), "small-signal gain" |
| E5 | common-mode gain at the mirror's diode node about gds5/(2 gm3), so CMRR = gm1 rds5 | Differential Amplifier (lecture notes), "active (current-mirror) load, differential and common-mode analysis", with the resistor-loaded form (CMRR about gm RSS) in "common-mode rejection ratio" |
| E6 | with a transconductance mismatch dgm, CMRR = gm1 gm2 (1 + (gm1 + gm2) RSS)/((gm1 + gm2) dgm) | Design of Mixed-Signal VLSI Circuits, Unit 5: Differential Amplifiers, "common-mode response, including mismatch" |
| E7 | output resistance of a cascode, gm ro ro | Design of Mixed-Signal VLSI Circuits, Unit 5: Differential Amplifiers, "differential pair with MOS loads" |
| E8 | square law, Vov = sqrt(2 I/(K' W/L)) | Design of Mixed-Signal VLSI Circuits, Unit 5: Differential Amplifiers, "large-signal analysis" |
| E9 | order of the steps: tail current from slew rate, output resistance against the frequency requirement, (W/L)3 from VIC(max), (W/L)1 from gain, (W/L)5 from VIC(min) | Differential Amplifier (lecture notes), "design procedure of the current-mirror-load differential amplifier" |
| E10 | triode MOSFETs as the degeneration resistors of the pair | Differential Amplifier (lecture notes), "linearization of Gm by source degeneration, including triode MOSFETs" (the technique only) |
| O1 | Gm = gm1/(1 + (1 + eta) gm1 Rs), with eta = gmb/gm and Rs = 1/(K' (W/L)6 (Vov8 - VDS6)) | own |
| O2 | gm/Id = 2/(n_s UT (1 + sqrt(1 + 4 IC))), IC = I/(2 n_s K' UT^2 W/L) | own (EKV interpolation) |
| O3 | OTA noise frozen on the island, column-referred, v_f = sqrt(ENF kT/Cc) (Cs + Cp)/Cs | own |
| O4 | GBW = Gm/(2 pi Cc), amplify-phase time constant 1/(2 pi beta GBW), beta = Cf/(Cs + Cf + Cp) | own |
| O5 | output pole at or above the reset-phase crossover, gm9 >= Gm C_L,r/Cc, and Rz = 2/gm9 for a left-half-plane zero at gm9/Cc | own |
| O6 | column-referred trim LSB = I_u/(2 Gm) | own |
| O7 | the feed's resistance R_feed sits in parallel with the tail at the tail node | own |

## Sizing procedure

The first stage of the OTA is sized by scripts/ota_sizing.py in six steps, which follow the order of the Differential Amplifier lecture notes, section "design procedure of the current-mirror-load differential amplifier", with our own steps where the notes stop. Each step sets one value and prints one line with the step, its equation and the value. Three checks follow the steps. A specification that cannot be met, a missing figure or a garbled one stops the script with an error and a non-zero exit.

`python3 scripts/ota_sizing.py` sizes our OTA from the specification and device parameters typed into the script. A TOML file in its place sizes another design (tests/cases/ota_sizing_example.toml holds the notes' example), and `--set NAME=VALUE` replaces one figure, or drops it when the value is empty.

### Steps

The E and O equations are those of the section Equations and their sources.

| step | sets | equation | source |
|---|---|---|---|
| 1 | tail current I_SS | SR = I_SS/C, with C = Cc for a Miller OTA and C_L for a plain stage, then the window rule below | E1 |
| 2 | pair W/L1 | A = gm1/(gds2 + gds4) with the square law for a plain stage, gm1 = n Gm at the gm/Id of O2 for a Miller OTA | E4, O2 |
| 3 | mirror W/L3 | VIC(max) = VDD - VSG3 + VTN1 - VDS,cas(sat) | E2 |
| 4 | tail W/L5 | VIC(min) = VSS + VDS5(sat) + VGS1, plus VDS6 with degeneration | E3 |
| 5 | tail length L5, or CMRR at a given length | CMRR = 2 gm1 gm3 (ro2 ∥ ro4) rds5 | own, derived below |
| 6 | triode device W/L6 | Gm = gm1/(1 + (1 + eta) gm1 Rs) | O1 |

#### 1. Tail current

The tail current must lie in a window. Its lower bounds are the slew rate (SR C), for a plain stage the output resistance that the -3 dB frequency allows (2/((lambda_n + lambda_p) I_SS) at most 1/(2 pi f C_L)), and for a Miller OTA the GBW. Gm = 2 pi GBW Cc, and the pair must give gm1 = n Gm, n being the degeneration factor, at no more than the gm/Id of its lowest inversion coefficient IC_min, so I_SS >= 2 n Gm/(gm/Id)(IC_min). Its upper bounds are the power, P/(VDD - VSS), and the mirror's noise. The mirror's gm3 = 2 I3/Vov3 must stay below r Gm (r = 1.2 for an excess noise factor of 4), and Vov3 is at most what step 3 allows, so I3 <= r Gm Vov3/2. I3 is half the tail current plus any current that the trim DAC steers into the mirror diode.

The rule is that I_SS is the smallest grid value at or above the largest lower bound, and every upper bound must hold it. The default grid is 1, 2 and 5 times a power of ten, which takes the notes' bound of 69.8 uA to their 100 uA. Our OTA uses whole multiples of the 5 uA ibias, because every NMOS sink is a ratio of the ibias diode.

#### 2. Pair W/L

For a plain stage, gm1 = A (lambda_n + lambda_p) I1 with I1 = I_SS/2, and the square law gives W/L1 = gm1^2/(2 K'n I1). For a Miller OTA the pair must give gm1 = n Gm at I1, so gm/Id = gm1/I1. O2, gm/Id = 2/(n_s UT (1 + sqrt(1 + 4 IC))), is solved for IC, and W/L1 = I1/(2 n_s K' UT^2 IC). A gm/Id at or above the weak-inversion limit 1/(n_s UT) is an error.

#### 3. Mirror W/L

The largest VSG3 that keeps the pair and its cascode saturated is VDD - VIC(max) + VTN1 - VDS,cas(sat) - margin, and Vov3 = VSG3 - |VTP|. The second stage copies the mirror's overdrive, so when the highest output level out_max is given, Vov3 is also held to VDD - out_max - margin. Then W/L3 = 2 I3/(K'p Vov3^2). A negative overdrive is an error. Steps 3 and 4 take their thresholds and K' from the corner of the input range where the specification gives one.

#### 4. Tail W/L

VGS1 is VTN1 plus the pair's overdrive, from the square law for a plain stage and from 2 n_s UT ln(exp(sqrt(IC)) - 1) in moderate inversion. The tail keeps VIC(min) - VSS - VGS1 - VDS6 - margin, and an input range that leaves it nothing is an error. VDS5(sat) is that headroom, or the tail's own overdrive if it is smaller, and W/L5 = 2 I5/(K'n VDS5(sat)^2). I5 adds the degeneration diode's feed to I_SS.

#### 5. Tail length from the CMRR

For the current-mirror-loaded pair we use CMRR = 2 gm1 gm3 (ro2 ∥ ro4) rds5. It follows in a few lines.

- A common-mode input v moves the tail node with it, so each side carries v/(2 rds5) more current when gm1 rds5 is large.
- The diode M3 turns its side's current into v_x = -v/(2 gm3 rds5).
- With matched halves, M4's gate sits at v_x as M3's does, and M1 and M2 carry the same current. The output node then moves exactly as the diode node does, so A_cm = -1/(2 gm3 rds5).
- The differential gain is A_dm = gm1 (ro2 ∥ ro4), and CMRR = A_dm/|A_cm| = 2 gm1 gm3 (ro2 ∥ ro4) rds5.

With degeneration the differential current per input volt is Gm while the common-mode current is still v/(2 rds5), so gm1 becomes Gm. ro2 is the output resistance of the pair's side, ro1 n A_cas with the pair cascode of intrinsic gain A_cas. Given a CMRR target, the step solves rds5 and then L5 from the measured Early voltage against length, VA(L5) = rds5 I5. A target that no length within the table reaches is an error, which names the CMRR at both ends. Given a tail length instead, the step prints the CMRR.

#### 6. Triode device W/L

O1 with the degeneration factor n gives Rs = (n - 1)/((1 + eta) gm1). The triode law with a = I1 Rs gives the drop VDS6 = (Vov8 + a) - sqrt((Vov8 + a)^2 - 2 a Vov8), and W/L6 = 1/(Rs K'n,t (Vov8 - VDS6)). The degeneration factor must lie in its range, and VDS6 must stay under a third of Vov8 to keep M6 well inside triode.

#### Checks

| check | rule |
|---|---|
| mirror noise | gm3 = sqrt(2 K'p W/L3 I3) at most r Gm |
| output slew | I2/(C_L + Cc) at least the slew rate |
| open-loop gain | Gm (ro2 ∥ ro4) times gm9 (ro9 ∥ ro10), with the second stage at the mirror's overdrive, at least A0 |

### Lecture example

The notes' own example (Differential Amplifier lecture notes, section Design example) is in tests/cases/ota_sizing_example.toml with its specification and square-law parameters. The script reproduces it (`python3 scripts/ota_sizing.py tests/cases/ota_sizing_example.toml`).

| figure | notes | script |
|---|---|---|
| I_SS | 100 uA (50 from SR, at least 70 from Rout, at most 200 from power) | 100 uA (50, 69.8, 200) |
| W/L1 | 18.4 | 18.4 |
| W/L3 | 8 | 8 |
| VDS5(sat) | 0.0777 V | 0.0778 V |
| W/L5 | 300 | 301 |
| CMRR | not given | 80.0 dB |

The notes print W/L5 as the square root of 2 I_SS/(K'n VDS5(sat)^2), but their 300 is the value without the root, which is what the script computes.

### Our OTA

#### Specification

| figure | value | origin |
|---|---|---|
| VDD, VIC(max), VIC(min) | 3.0 V, 2.5 V, 2.5 V | vdda and vref at ss_cold, where the input range is checked |
| Cc, C_L | 1.3 pF, 2.3 pF | compensation, output load |
| slew rate | 8 V/us inside and at out | our budget |
| GBW | 11.9 MHz, so Gm = 97.2 uS | unity gain near 12 MHz with Cc |
| degeneration factor n | 2.0, within 1.7 to 2.5 | linearity |
| lowest pair IC | 2, where gm/Id = 1/(2 n_s UT) | moderate inversion |
| mirror gm3 | at most 1.2 Gm | excess noise factor at most 4 |
| grid | 5 uA | the ibias diode |
| out_max | 2.5 V | dark level, which the second stage must reach saturated |
| saturation margin | 0.1 V | off every saturation bound |
| trim DAC share in M3 | 3.75 uA | 15 units of 250 nA at code 16 |
| CMRR target of the tail's term | 95 dB at tt | 25 dB over the 70 dB floor, at least 10 dB under the other common-mode terms (OTA bench's ideal-tail copy) |
| second stage | 37 uA, M9 at 0.8 um, M10 at 2 um | circuits/ota.spice |
| A0 | at least 70 dB | our budget |

#### Device parameters

benches/device_params.spice copies the input stage and its bias from circuits/ota.spice (pair, cascodes, triode devices, tail, the degeneration diode and its feed), holds the first-stage outputs at vdda - 1.0 V, and measures single devices beside it at the OTA's currents. It runs as `signoff sim signoff/caycol.toml device_params --corner tt --schematic -j 1`, and the same at ss_cold. Every figure is from the schematic and the kit's models.

| printed figure | tt | ss_cold | script figure |
|---|---|---|---|
| pair_vth at pair_vsb (V) | 0.935 at 1.48 | 0.992 at 1.42 | vtn |
| pair_n = 1 + pair_eta | 1.20 | 1.21 | slope, eta |
| gm_id_4th to gm_id_2, one 28/2 um device (/V) | 19.1 to 9.2 | 19.8 to 9.3 | |
| kp_8th_ua to kp_2_ua, O2 fitted at each current (uA/V2) | 118.8 to 124.6 | 120.2 to 126.6 | kn_pair = 120 |
| pair_gm_id, pair_ic in place | 15.0 /V, 2.46 | 15.5 /V, 2.89 | |
| pair_vds, pair_vdss (V) | 0.226, 0.141 | 0.235, 0.133 | |
| cas_vds, cas_vdss (V) | 0.598, 0.147 | 0.348, 0.139 | v_cascode = 0.139 |
| cas_gain, pair_va (V) | 74.0, 4.30 | 54.2, 4.50 | cascode_gain, va_pair |
| deg_kp_ua, two 2.8/1 um halves (uA/V2) | 122.6 | 131.6 | kn_triode |
| diode_vov (V), diode_id_ua | 0.439, 1.22 | 0.446, 1.29 | vov_diode, tail_extra |
| kn0_ua, vtn0 (V), ibias diode fit | 89.5, 0.585 | 94.2, 0.653 | kn |
| bias_vov (V) | 0.273 | 0.266 | tail_overdrive |
| kp_ua, vtp (V), mirror fit at 8 and 16 uA | 26.4, 0.613 | 28.1, 0.697 | kp, vtp |
| nva at 0.45, 0.5, 1, 2, 4, 8 um (V) | 5.21, 6.21, 15.7, 32.0, 63.9, 125.8 | 4.91, 5.89, 15.0, 30.4, 60.4, 118.5 | va_n |
| pva at 0.4, 0.8, 1, 2, 4 um (V) | 16.7, 63.1, 87.0, 168.9, 260.6 | 17.8, 67.7, 93.2, 181.9, 282.8 | va_p |
| gm_deg_us (uS) | 98.8 | 105.0 | |

The NMOS Early voltages are taken at the tail's current density with the drain at the tail node (1.43 V at tt), and the PMOS ones at the mirror's density with the drain at the diode's own level. The NMOS Early voltage grows by about 15.7 V per um from 1 um up. The PMOS one is 87 V at 1 um, so the mirror's ro4 is near 5 MOhm.

O1 checks against the deck. With pair_gm_us = 190.0 uS, eta = 0.201 and the triode halves' 254.3 uS, it gives Gm = 100.1 uS against the deck's 98.8 uS. The OTA bench of `signoff run signoff/caycol.toml` gives gm_us = 99.6 uS, a0_high_db = 93.3 dB and cmrr_db = 101.1 dB at tt (extracted core). The deck copies the pair cascodes at 20/1 um, their size before the present 20/0.5 um, so its cas_ figures and pair_vds are those of the earlier cascodes.

At ss_cold with both inputs at 2.5 V and the first-stage outputs at 2.0 V, the copy keeps the pair 0.10 V and the cascode 0.21 V beyond their saturation voltages, so the pair stays saturated at VDD = 3.0 V.

#### Results

`python3 scripts/ota_sizing.py` gives:

```
step 1  E1 slew rate, smallest grid value in window    I_SS = 25 uA (at least slew rate 10.4 uA, GBW 24.1 uA; at most noise 40.6 uA)
step 2  O2 gm/Id in moderate inversion                 W/L1 = 29.2 (gm1 194 uS, gm/Id 15.6 /V, IC 2.22)
step 3  E2 VIC(max) = VDD - VSG3 + VTN1 - VDS,cas      W/L3 = 7.23 (Vov3 0.400 V from second-stage swing, I3 16.3 uA)
step 4  E3 VIC(min) = VSS + VDS5(sat) + VGS1           W/L5 = 7.87 (VDS5(sat) 0.2660 V of 1.288 V, I5 26.2 uA)
step 5  CMRR = 2 gm1 gm3 (ro2 || ro4) rds5             L5 = 1.26 um (rds5 758 kOhm, W5 9.88 um)
step 6  O1 Gm = gm1/(1 + (1 + eta) gm1 Rs)             W/L6 = 4.9 (Rs 4.29 kOhm, VDS6 50 mV at Vov8 0.439 V)
check   mirror noise gm3/Gm                            0.81 (at most 1.2)
check   output slew I2/(C_L + Cc)                      10.3 V/us (at least 8 V/us)
check   open-loop gain A0                              93.7 dB (at least 70 dB)
```

Step 5 gives the shortest tail for a 95 dB term. The tail is drawn at 2 um, the ibias diode's length, so that it copies the diode by its W/L ratio; at 2 um the same step gives 99.1 dB (`python3 scripts/ota_sizing.py --set cmrr_db= --set l_tail=2e-6`).

| quantity | script | circuits/ota.spice |
|---|---|---|
| tail current | I_SS = 25 uA, I5 = 26.2 uA | 5.2 times the ibias diode, 26.6 uA in the deck's copy |
| pair W/L1 | 29.2, IC = 2.22 | 28, two 28/2 um devices a side, IC = 2.46 in place |
| mirror W/L3 | 7.23 at Vov3 = 0.40 V (ss_cold) | 9 (9/1 um) |
| tail W/L5 | 7.87 | 7.8 (15.6/2 um) |
| tail length | at least 1.26 um for a 95 dB term | 2 um, 99.1 dB by step 5, 101.1 dB on the OTA bench (extracted core) and 100.9 dB in its plain schematic copy |
| triode W/L6 | 4.90 | 5.6 (two 2.8/1 um halves) |

The drawn pair is 4% narrower than the script's and the drawn tail within 1% of it. The mirror is drawn wider than the swing bound needs (9 against 7.23), which puts gm3 = sqrt(2 K'p W/L3 I3) at 88 uS, 0.90 Gm against the script's 0.81, and keeps Vov3 at 0.36 V at ss_cold, 0.14 V inside the second stage's swing. The triode devices are 14% wider than the script's, so Gm at tt lands 2.5% above the 97.2 uS target (99.6 uS, OTA bench, extracted core).

On the drawn design the tail already sets the CMRR. The OTA bench's ideal-tail copy raises it by 24.0 dB at tt and by at least 12.2 dB at every corner (ss_cold), beyond the 10 dB that the tail must lead the other common-mode terms by. A lower CMRR set by the tail would need a tail of lower output resistance than a plain NMOS of the kit's lengths gives at 26 uA.

### What the sizing runs leave out

- The deck ran at tt and ss_cold only. The other corners' parameters were not measured.
- The script's sizes were not simulated as an OTA.
- The script's typed inputs keep the second stage at 37 uA and 15 trim units (3.75 uA) in M3, where circuits/ota.spice now runs 38.5 uA and the DAC puts 16 units (4 uA) on tdp at code 16. The script was not rerun with them.
- A copy of the core with the tail at 3.51/0.45 um (not in the project) ran the OTA bench at tt and read 76.1 dB. That tail carried 40.0 uA rather than 26.6 uA, because a 0.45 um device does not copy the 2 um ibias diode by its W/L ratio. A tail at another length than the diode's must be sized from a run, not from step 4's ratio.

## Trim DAC

The notes hold no DAC, so this section is our own. One unit (xunits_mid) always feeds sump, so code k puts 32 - k units on tdp and k on tdn. The halves then carry equal currents at the mid code 16, where the pair runs balanced, and code k leaves (2k - 32) units of differential current between tdn and tdp. One code moves the OTA's input offset by 2 I_u/Gm, which reaches the column divided by the CDS gain of 4 (O6). A set bit steers its group into sumn and so to tdn, which pulls the second stage's gate down and raises out.

- Unit current. I_u = 250 nA.
- Unit size. Each unit is one 0.4/10 um NMOS, as long as the model allows and near its narrowest width, for the largest overdrive at I_u (about 0.4 V). Both its noise current (2 I_u/Vov_u) and its current mismatch fall with overdrive. vbn runs the other sinks near 0.2 V of overdrive, so the DAC makes its own gate voltage vbu.
- Reference. xref_sink copies 0.3 of ibias (0.9/2 against 3/2 um, 1.5 uA), xref_cas cascodes it from vbc at the common cascode density, and the 2/2 um PMOS mirror feeds it into six units wired as a diode, which sit in the unit array. I_u = 1.5 uA/6 = 250 nA.
- Cascodes. The switches sit below two NMOS cascodes (xcas_p, xcas_n, 2/1 um), which carry sump up to tdp and sumn up to tdn. Their gate vbt is a unit-array diode (xbt_diode) under a copy of the cascodes (xbt_cas), fed with 0.75 uA from the reference's PMOS mirror, so the sum nodes sit near vbu (0.94 V against 1.00 V at tt, read bench operating point) and the units stay saturated over corners whatever tdp and tdn do. vbt carries a 0.15 pF cap_cmim, so that vclk coming up before vdda cannot lift it over the vdda well of xbt_psrc.
- Switches. NMOS of 0.6/0.6 um, the rated length, under 20 mV of drop at 4 uA. Below the cascodes their gates see at most vclk from a source near 1 V, whatever vdda is.
- Inverters. 1/0.5 um PMOS and 0.6/0.6 um NMOS on vclk, the lengths at which the kit rates 3.3 V. Each bit_b carries a 2/2 um NMOS gate capacitance (xbit_hold), so that vdda coming up before vclk cannot lift bit_b over the inverter's vclk well through the switch.

O6 with the OTA bench's Gm (extracted core) gives an LSB of 1.25 mV at tt, 1.57 mV at ss_hot and ss_hot_bcs, 1.18 mV at ss_cold and 1.10 mV at ff_cold. The trim run reads 1.5% (ss_hot) to 9.5% (ss_cold) more. No committed bench prints the unit current, so the difference is not split between I_u and Gm.

## Bias

The notes hold no bias circuit, so this section is our own.

- ibias diode. At Vov_b = 0.2 V every vbn sink saturates near 0.2 V, and E8 gives (W/L)b = 2 ibias/(K'n Vov_b^2) = 1.47, drawn as 3/2 um, which runs at 0.27 V of overdrive (file comment). It is a plain diode, because a cascoded one leaves ibias undriven while vbc is low and the operating point fails at ss_cold.
- Sinks on vbn are ratios of the ibias diode at L = 2 um: 5.2 for the tail, 7.33 for M10, 0.3 for the DAC reference, 1/6 for the vbp branch and 0.1 for the vbl branch. The two narrow ones carry more than their ratio, 1.22 uA and 0.73 uA (file comments).
- vbp. xpbias_sink feeds the 40/10 um PMOS diode xpbias in weak inversion, saturated within 0.15 V, of which xcas_src and xdeg_src are 1:1 copies at 1.22 uA. xpbias_sink has no cascode, so that no zero-current state exists.
- vbc. xcas_src feeds the 0.3/6 um diode xcas_diode, which gives vbc = 1.28 V at tt (read bench operating point). vbc gates the DAC reference's cascode and the column load's cascode and clamp sense, and puts their sinks about 0.1 V above saturation. The pair cascodes do not use it.
- vgdeg. xdeg_src feeds M8 from the tail node, so the triode devices see M8's gate drive at every corner and supply ripple never reaches them. The feed has only 0.2 to 0.3 V at vdda = 3.0 V, where a cascode does not fit, so it is one long, wide device in weak inversion, 34 to 277 MOhm in place over the corners (OTA bench, feed_mohm), well above the tail's 1.2 MOhm. vgdeg also gates the pair cascodes.
- vbl. xbl_src, a 0.3/4 um PMOS diode on xbl_sink, sits one high-overdrive PMOS drop (1.41 V) below vdda, so the overload clamp tracks the PMOS threshold.
- xbias_link is 0.5 kOhm of rppd from ibias to vbn and carries no DC current. A long narrow rppd there stalls the operating point.

## What was not run

- No committed bench prints a device's small-signal operating point. gm1, Rs, VDS6, Vov8, gm3, gm9, the tail's output resistance and the unit current are design values from the parameters above and the files' comments, checked only through the OTA-level figures. The OTA bench prints the pair's drain difference and the first stage's balance only.
- The device parameters were measured by the device_params bench at tt and ss_cold, which is not part of `signoff run` and was not rerun on the final circuits. Its copy holds the pair cascodes at 20/1 um where circuits/ota.spice has 20/0.5 um.
- No bench prints the OTA's own slew rate, noise density or power. The model bench fits the channel's slew at 8.9 to 11.3 V/us over the corners (slew_v_per_us, model bench of `signoff run signoff/caycol.toml`).
- CMRR with mismatch (E6) is not measured.
- Ground rejection is not set by the tail, and the matched-halves copy moves the rejections by up to 9.3 dB at the hot corners. Both stay open in signoff/pending.
