# OTA design

The OTA (circuits/ota.spice) is a two-stage Miller amplifier of sg13_hv devices. An NMOS pair with a PMOS current-mirror load drives a PMOS common-source second stage with an NMOS sink. A triode NMOS sits in the source of each side of the pair, so the pair's transconductance Gm follows those devices more than the pair itself. The tail is a cascoded NMOS sink. Compensation is Cc (cap_cmim) in series with the nulling resistor Rz (rppd) from the first-stage output tdn to out.

The OTA also holds the channel's bias. The ibias diode makes vbn for every NMOS sink, a diode fed by a PMOS copy of ibias makes the cascode bias vbc, and a second PMOS copy (the feed) runs the diode that sets the gate drive of the triode devices. The trim DAC (circuits/trim_dac.spice) steers binary groups of 250 nA units between the mirror's diode node tdp and tdn. The OTA and the DAC form the core (circuits/core.spice), which is drawn and runs extracted in every channel bench.

We keep the lecture notes' names: M1 and M2 for the pair (M1 on inn, drain tdp), M3 and M4 for the mirror (M3 the diode), M5 for the tail, M6 and M7 for the triode devices. M8 is their diode, M9 the second stage and M10 its sink.

## Devices

W is the total width of all fingers. Currents are those given in the files' own comments, and a device in series with one of them carries the same current.

| instance | type | W/L (um) | fingers | current (uA) | role |
|---|---|---|---|---|---|
| xbias | nmos | 3/2 | 1 | 5 | ibias diode, makes vbn |
| xbias_link | rppd | 2/4 | | none | 0.5 kOhm from ibias to vbn |
| xpbias_sink | nmos | 0.5/2 | 1 | 0.85 | sinks the vbp branch |
| xpbias | pmos | 40/10 | 4 | 0.85 | PMOS diode, makes vbp |
| xcas_src | pmos | 40/10 | 4 | 0.85 | feeds the vbc diode |
| xcas_diode | nmos | 0.3/6 | 1 | 0.85 | makes vbc |
| xdeg_src | pmos | 40/10 | 4 | 0.85 | feed of M8 |
| xdeg_ref (M8) | nmos | 0.8/5 | 1 | 0.85 | diode from the tail node, makes vgdeg |
| xin_n1, xin_n2 (M1) | nmos | 28/2 each | 4 each | 12 per side | input pair, inn side, cross-quad |
| xin_p1, xin_p2 (M2) | nmos | 28/2 each | 4 each | 12 per side | input pair, inp side, cross-quad |
| xdeg_n, xdeg_p (M6, M7) | nmos | 5.6/1 | 1 | 12 | triode source degeneration |
| xtail_cas | nmos | 15.6/1 | 2 | 26 | tail cascode |
| xtail (M5) | nmos | 15.6/2 | 2 | 26 | tail, 25 for the pair and 0.85 for M8 |
| xload_d (M3) | pmos | 9/1 | 1 | | mirror diode on tdp, one side of the pair plus the units steered to tdp |
| xload (M4) | pmos | 9/1 | 1 | | mirror output on tdn |
| xout (M9) | pmos | 20/0.8 | 2 | 37 | second stage |
| xsink (M10) | nmos | 22/2 | 4 | 37 | second-stage sink |
| xnull (Rz) | rppd | 1/36 | | | 9.4 kOhm |
| xcomp (Cc) | cap_cmim | 29.4 x 29.4 | | | 1.3 pF |
| xref_sink | nmos | 0.9/2 | 1 | 1.5 | DAC reference, a copy of ibias |
| xref_cas | nmos | 0.9/1 | 1 | 1.5 | its cascode |
| xref_pdiode | pmos | 2/2 | 1 | 1.5 | PMOS mirror diode of the reference |
| xref_psrc | pmos | 2/2 | 1 | 1.5 | feeds the unit diode vbu |
| xref_diode1, xref_diode2 | nmos, 2 and 4 units | 0.4/10 each | 1 | 1.5 in all | six units as a diode, make vbu |
| xunit in trim_units1 | nmos | 0.4/10 | 1 | 0.25 | unit sink, 31 instances in groups of 16, 8, 4, 2 and 1 |
| xsw_n in trim_steer | pmos | 1/0.5 | 1 | group current | steers a group to tdn when its bit is set |
| xsw_p in trim_steer | pmos | 1/0.5 | 1 | group current | steers a group to tdp when its bit is clear |
| xinv_p in trim_steer | pmos | 1/0.5 | 1 | static | bit inverter on vclk |
| xinv_n in trim_steer | nmos | 0.6/0.6 | 1 | static | bit inverter |

Each of the five groups (xsteer0 to xsteer4) has its own steering cell, and every unit is its own instance, so each draws its own mismatch.

## Runs

| run | command | core | figures used here |
|---|---|---|---|
| OTA | `make ota` (all five corners), or `signoff sim signoff/caycol.toml ota --corner C --schematic` | schematic | gm_us, a0_high_db, a0_low_db, cmrr_db, grr_db, psrr_db, psrr_100k_db, the ideal-tail and ideal-feed copies, feed_mohm |
| stab | `signoff sim signoff/caycol.toml stab --corner C` | extracted | pm_reset_deg, pm_amp_deg, gbw_mhz_reset, ugf_hz_reset, ugf_hz_amp, a0_db |
| core_stab | `signoff sim signoff/core.toml core_stab --corner C` | extracted | pm_deg, ugf_hz |
| noise | `signoff sim signoff/caycol.toml noise --corner C` | extracted | read_noise_uv, noise_reset_uv and the other terms, cp_ff |
| trim | `signoff sim signoff/caycol.toml trim --corner C` | extracted | lsb_mv, span_low_mv, span_high_mv |
| read | `signoff sim signoff/caycol.toml read --corner C`, at tt and ss_hot only | extracted | settle_us |

The OTA bench runs the core at trim code 16 open loop for AC, with copies in which the tail (xtail_cas) or the feed (xdeg_src) is replaced by an ideal current source at the same DC current (benches/ota_variants.spice, written by scripts/ota_variants.py). The extracted runs need `make layout` first, and in them the pixel, column load and CDS stage are schematics. Every figure below is from these runs at the corner named.

### Results by corner

OTA bench, schematic core:

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| Gm, gm_us (uS) | 96.9 | 78.6 | 101.9 | 109.6 | 78.6 |
| A0 at out = 2.5 V, a0_high_db (dB) | 84.0 | 76.2 | 79.0 | 86.0 | 76.2 |
| A0 at out = 0.5 V, a0_low_db (dB) | 79.4 | 76.8 | 78.2 | 80.4 | 76.8 |
| supply rejection at 100 Hz, psrr_db (dB) | 79.3 | 71.2 | 72.6 | 87.5 | 71.2 |
| supply rejection at 100 kHz, psrr_100k_db (dB) | 41.4 | 38.7 | 41.0 | 43.4 | 40.4 |

The CMRR, ground rejection and feed figures of the same runs are in step 17.

Stability, extracted core:

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs | run |
|---|---|---|---|---|---|---|
| reset-phase margin (deg) | 57.2 | 59.6 | 61.9 | 54.2 | 52.1 | stab, pm_reset_deg |
| amplify-phase margin (deg) | 88.2 | 89.5 | 90.4 | 87.2 | 87.3 | stab, pm_amp_deg |
| reset-loop gain at 100 kHz as GBW (MHz) | 11.6 | 8.44 | 11.0 | 14.6 | 10.3 | stab, gbw_mhz_reset |
| reset crossover (MHz) | 8.49 | 6.30 | 8.24 | 10.5 | 7.41 | stab, ugf_hz_reset |
| amplify crossover (MHz) | 2.01 | 1.49 | 1.94 | 2.48 | 1.77 | stab, ugf_hz_amp |
| A0 at out = 2.5 V (dB) | 84.1 | 76.3 | 79.1 | 86.1 | 76.3 | stab, a0_db |
| core alone in unity gain into 2 pF, margin (deg) | 62.9 | 64.7 | 67.3 | 59.4 | 56.6 | core_stab, pm_deg |
| core alone, crossover (MHz) | 9.84 | 7.28 | 9.69 | 12.1 | 8.49 | core_stab, ugf_hz |

Channel figures that depend on the OTA, extracted core, column-referred:

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs | run |
|---|---|---|---|---|---|---|
| read noise estimate (uV) | 235.9 | 251.4 | 213.4 | 234.8 | 282.4 | noise, read_noise_uv |
| OTA noise frozen at phr (uV) | 164.9 | 175.8 | 147.0 | 164.7 | 202.1 | noise, noise_reset_uv |
| island parasitic Cp (fF) | 135.0 | 136.4 | 135.6 | 134.0 | 135.0 | noise, cp_ff |
| trim LSB, codes 15 to 16 (mV) | 1.40 | 1.64 | 1.36 | 1.27 | 1.64 | trim, lsb_mv |
| trim span below zero offset (mV) | 23.2 | 27.1 | 22.6 | 21.6 | 27.3 | trim, span_low_mv |
| trim span above zero offset (mV) | 20.9 | 24.9 | 20.3 | 19.0 | 24.7 | trim, span_high_mv |
| settling of a 2 V step (us) | 0.63 | 0.89 | | | | read, settle_us |

The A0 of the schematic core (OTA bench) and of the extracted core (stab bench) agree within 0.15 dB at every corner.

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

## Requirements and device parameters

| requirement | value | origin |
|---|---|---|
| output load C_L | 2 pF | specification |
| Cs, Cf, column wire Ccol | 1.0 pF, 0.25 pF, 2 pF | CDS stage and bench interface |
| input level and lowest supply | vref = 2.5 V, vdda = 3.0 V | bench interface and specification |
| amplify-phase time constant at ss_hot | at most 110 ns | our budget, so that 7.5 time constants after the 0.2 us reset pulse and 0.25 us of slewing fit inside the specification's 1.5 us |
| read noise estimate at ss_hot_bcs | at most 285 uV | our target under the specification's 300 uV |
| slew rate inside and at out | at least 8 V/us | our budget |
| open-loop gain | at least 70 dB at every corner | our budget, a loop-gain error under 0.2% at beta = 0.18 |
| phase margin, reset and amplify phase | at least 45 and 60 deg | the specification's stability rows |
| trim spans | at least 15 mV, designed for 18 mV | specification, with margin for island strays |
| CMRR | at least 70 dB | our target |
| supply rejection at 100 kHz | at least 35 dB | our budget for the ripple row |
| ibias | 5 uA | bench interface |

No committed bench prints device parameters or operating points, so most parameters below are assumed. Where a value is read from a bench, the run is named.

| parameter | value | used for | origin and check |
|---|---|---|---|
| K'n | 170 uA/V2 | NMOS with the source on vssa, and the pair in O2 | assumed, the value that gives xbias the 0.2 V overdrive stated in ota.spice, checked through Gm |
| K'n,t | 145 uA/V2 | M6, M7 (L = 1 um, source about 1.3 V above vssa) | fitted, the value at which O1 with gm1 = 198 uS gives the OTA bench's Gm at tt |
| K'n,d | 85 uA/V2 | M8 (L = 5 um, same source level) | assumed, the value that gives M8 the 0.35 V overdrive stated in ota.spice, not checked on its own |
| K'p | 27 uA/V2 | PMOS at L = 0.8 to 1 um | assumed, checked through the reset-phase margins and CMRR |
| n_s, eta | 1.35, 0.2 | slope factor and gmb/gm of the pair and cascodes | assumed |
| UT | 25.9 mV | kT/q at 27 C | |
| VTN1, abs(VTP) at ss_cold | 1.0 V, 0.9 V | input range | assumed, checked by the OTA bench's Gm and A0 at ss_cold with both inputs at 2.5 V, which are in line with the other corners |
| lambda | 0.1 /V | tail devices, CMRR estimate | assumed, and no committed bench checks it |
| rppd, cap_cmim | 260 Ohm/sq, 1.5 fF/um2 | Rz, Cc | the kit's process specification. Gm/(2 pi Cc) at tt is 11.9 MHz against gbw_mhz_reset 11.6 MHz (stab, tt). |
| Cp | 135 fF | island parasitic in O3 and O4 | noise, cp_ff, 134 to 136 fF at every corner |
| ENF | 8.3 | step 1 | read from the noise run as the factor at which O3 with nominal capacitances gives noise_reset_uv at ss_hot_bcs. It stands for the mirror and degeneration noise and the reset loop's peaking, and reads 6.3 at ss_hot. |
| k_sh | 0.73 | GBW at ss_hot over tt | stab, gbw_mhz_reset |
| k_ff | 1.13 | Gm at ff_cold over tt | OTA, gm_us |

## Sizing steps

Each step sets one quantity from a requirement and the parameters above, and ends with the figure that checks it. The order follows the notes' procedure (E9), with our own steps for what the notes do not hold. Each heading names the notes' equation that the step rests on, or says own.

### 1. Cc from the frozen noise (own)

The OTA noise frozen on the island at phr is independent of Gm in a single-pole OTA (O3), so Cc alone sets it. The other terms of the estimate at ss_hot_bcs add in power to 197 uV (noise run), which leaves v_f = sqrt(285^2 - 197^2) = 206 uV. With kT at 85 C and (Cs + Cp)/Cs = 1.135, Cc = ENF kT ((Cs + Cp)/Cs)^2/v_f^2 = 1.25 pF. We draw 1.3 pF, a 29.4 um cap_cmim square. ENF is read on the drawn design, so on a new design this step is repeated once the noise bench has run. Check: read_noise_uv is 282.4 uV at ss_hot_bcs (noise). The history of this step is in the Design notes, "Read noise at 85 C with the smallest capacitors".

### 2. Gm from the settling time constant (own, in place of the notes' second step)

The notes' second step checks the output resistance against the frequency requirement. For a Miller OTA the unity-gain frequency takes its place (O4). With beta = 0.18 and the 110 ns budget at ss_hot, GBW at tt must be at least 1/(2 pi beta 110 ns k_sh) = 11.0 MHz, so Gm = 2 pi 11.0 MHz 1.3 pF = 90 uS. Check: Gm is 96.9 uS at tt, 8% above the target (OTA). The amplify crossover at ss_hot is 1.49 MHz (stab), a time constant of 107 ns, and settling takes 0.89 us at ss_hot (read).

### 3. Degeneration factor and gm1 (own)

We take n = gm1/Gm = 2.2, so gm1 = 198 uS. A change of gm1 then reaches Gm divided by n, and Gm follows mostly the triode devices, whose resistance tracks the diode's overdrive (step 7). A larger n costs pair current for the same Gm. The notes show the technique (E10) but give no rule for n. Check: Gm spans 0.81 to 1.13 times its tt value over the corners (OTA).

### 4. Tail current (E1 and own)

The notes' first step sets the tail current from the slew rate. Here Gm sets it. At (gm/Id)1 = 16 /V, in moderate inversion at about half the weak-inversion limit 1/(n_s UT), each side needs I1 = gm1/(gm/Id)1 = 12.4 uA. The tail also carries the feed's I8 = 0.85 uA (step 9), so I5 = 2 I1 + I8 = 25.6 uA. We draw 5.2 times the ibias diode, 26 uA. E1 with Cc in place of C_L gives an internal slew rate of 19 V/us for the pair's 25 uA, above the 8 V/us budget, so slew does not set the tail here. No committed bench prints the slew rate, and the read bench's settling covers it.

### 5. Pair W/L (O2, in place of the notes' fourth step)

The notes size (W/L)1 from the gain (E4). We size it from gm1 instead and check the gain in step 16. O2 at (gm/Id)1 = 16 /V gives IC = 1.42, and (W/L)1 = I1/(2 n_s K'n UT^2 IC) = 28.5. Each side is two 28/2 um devices of four fingers in parallel (W/L = 28), drawn as a cross-quad. L = 2 um keeps the pair's output resistance up and its matching good. Check: Gm (OTA), with steps 6 to 8.

### 6. Gate drive of the triode devices (own)

M6, M7 and M8 share their gate (vgdeg) and their source (the tail node), so the triode devices see the diode's overdrive Vov8 at every corner, and vgdeg is made from ibias so that supply ripple never reaches it. With the thresholds of M1 and M8 equal, the feed keeps VDD - vref + Vov1 + VDS6 - Vov8 of headroom. For the feed to saturate (about 0.15 V) at vdda = 3.0 V, with Vov1 near 0.1 V and VDS6 = 70 mV, Vov8 must stay below 0.52 V. M6 must stay in triode with VDS6 at most a third of Vov8, which needs at least 0.21 V. A diode overdrive of 0.2 V lost the triode region at 85 C (Design notes, "Feed of the degeneration diode"). We take Vov8 = 0.35 V, which leaves the feed about 0.3 V at 3.0 V. Check: Gm at ss_hot and ss_hot_bcs stays at 0.81 times tt (OTA), so the triode devices keep their region at 85 C.

### 7. Triode device W/L (own)

O1 with n = 2.2 gives Rs = (n - 1)/((1 + eta) gm1) = 5.05 kOhm. Then (W/L)6 = 1/(K'n,t Rs (Vov8 - VDS6)) = 4.9. We draw 5.6/1 um, which gives Gm 8% above the step-2 target. At I1 the drop across M6 is about I1/(K'n,t (W/L)6 (Vov8 - VDS6/2)) = 50 mV, under the 70 mV that step 6 allows for. Rs follows 1/sqrt(K'n) as 1/gm1 does, so the degeneration factor holds over process. Check: Gm (OTA). K'n,t was fitted to that figure, so the check covers the degeneration as a whole, not this W/L alone.

### 8. Diode W/L (E8)

E8 gives (W/L)8 = 2 I8/(K'n,d Vov8^2) = 0.163, drawn as 0.8/5 um. A W/L this small must be long, and 5 um keeps W at 0.8 um, well above the model's 0.3 um floor. Check: through Gm (OTA).

### 9. Feed current and size (own)

The feed's current enters the tail node through M8, so a common-mode move of that node changes it by v/R_feed, in parallel with the tail (O7). For the 70 dB target, E5 with O7 asks R_feed >= 10^(70/20)/Gm = 35 MOhm. A cascode does not fit the headroom of about 0.3 V that step 6 leaves the feed at vdda = 3.0 V, so the feed is one 40/10 um PMOS of four fingers, at the longest length that the model covers, at I8 = 0.85 uA (xpbias_sink, a sixth of the ibias diode). At this current it runs in weak inversion and saturates within 0.15 V. It is a 1:1 copy of xpbias. The feeds that were tried and dropped are in the Design notes, "Feed of the degeneration diode". Check: feed_mohm in place (OTA) is 181 MOhm at tt and 273 MOhm at ff_cold, but 23.4 MOhm at ss_hot and ss_hot_bcs and 30.6 MOhm at ss_cold, below the 35 MOhm that the step asks. Step 17 shows what that costs.

### 10. Trim unit current (own)

The span above the mid code is 15 LSB (O6). It must reach 18 mV at the corner of highest Gm, so I_u >= 2 k_ff Gm 18 mV/15 = 244 nA. We take 250 nA, a sixth of a 1.5 uA copy of ibias (see Trim DAC). Check: span_high_mv is 19.0 mV at ff_cold (trim).

### 11. Mirror W/L (E2, E8)

The notes' third step sets (W/L)3 from VIC(max) (E2). At code 16 the diode M3 carries I3 = I1 + 15 I_u = 16.2 uA. To keep M1 at least 0.2 V inside saturation at vref = 2.5 V and vdda = 3.0 V, VSG3 <= 3.0 - 2.5 + VTN1 - 0.2 V = 1.3 V, so Vov3 <= 0.40 V at ss_cold. To keep the mirror's share of the noise down, gm3 = 2 I3/Vov3 must stay under 1.2 Gm, so Vov3 >= 0.30 V. The second stage copies Vov3 (step 13) and its current grows with it (step 12), so we take the low side, Vov3 = 0.35 V. E8 gives (W/L)3 = 2 I3/(K'p Vov3^2) = 9.8, drawn as 9/1 um, with gm3 near 1.03 times the Gm target. Check: Gm and A0 at ss_cold (OTA) are in line with tt, so M1 is saturated there.

### 12. Second-stage current (own)

In the reset phase out carries C_L plus Cs in series with the column, C_L,r = 2 + 0.67 = 2.67 pF. O5 at the highest Gm, k_ff times the target, asks gm9 >= 2.67/1.3 x 1.13 x 90 uS = 209 uS. At Vov9 = Vov3 = 0.35 V this takes I9 = gm9 Vov9/2 = 36.5 uA. We draw 7.33 times the ibias diode, 37 uA, for M10 (22/2 um of four fingers). E1 at out gives I9/(C_L + Cc) = 11 V/us against the 8 V/us budget. Check: step 14.

### 13. Second-stage W/L (own)

VSG9 is made equal to VSG3, so that tdn sits at tdp, M1 and M2 see the same drain voltage and the stage has no systematic offset. E8 gives (W/L)9 = 2 I9/(K'p Vov3^2) = 22.4, drawn as 20/0.8 um of two fingers. The shorter length keeps its gate capacitance, which loads tdn, small. Source resistors on the mirror once pulled tdp away from tdn and cost most of the CMRR (Design notes, "Source resistors on the mirror"). Check: CMRR (step 17).

### 14. Rz (own)

O5 puts Rz at 2/gm9 = 9.6 kOhm, 37 squares of rppd. We draw 1/36 um (9.4 kOhm). By hand, the output pole at the crossover costs 45 deg and the zero at gm9/Cc gives back atan(Gm/gm9) = 26 deg, so about 71 deg remain before the poles of S_rst, the mirror and the island. Check: reset-phase margin at least 52.1 deg (stab, ss_hot_bcs, where the rppd is smallest) and core margin at least 56.6 deg (core_stab, ss_hot_bcs), against 45 deg.

### 15. Tail W/L and cascode (E3)

The notes' fifth step sets (W/L)5 from VIC(min) (E3). Here VIC(min) adds VDS6 and the cascode's saturation to E3 and stays near 1.6 V with the assumed thresholds, far below vref = 2.5 V. VIC(min) does not bind, so M5 is a plain ratio of the ibias diode at the same length, (W/L)5 = 5.2 x 1.5 = 7.8 (15.6/2 um of two fingers). The cascode takes the current density of every vbc cascode, the sink's width at half its length (15.6/1 um). No committed bench prints the tail's drain voltages. Check: the ideal-tail copy moves CMRR by 0.07 dB or less at every corner (OTA, step 17).

### 16. Lengths and gain (E4, extended)

E4 with degeneration becomes A1 = Gm/(gds4 + gds2/n), because the triode devices raise the pair's output resistance by about n, and the second stage adds A2 = gm9/(gds9 + gds10). The gds2 term is divided by n, so gds4 limits A1. No committed bench prints gds, so we give no hand figure. The lengths are 2 um for the pair and the NMOS sinks, 1 um for the mirror and 0.8 um for M9. Check: A0 is at least 76.2 dB at out = 2.5 V and 76.8 dB at out = 0.5 V at every corner (OTA), against 70 dB. The lowest is at ss_hot, where M9 keeps only 0.5 V of VSD at out = 2.5 V.

### 17. Common-mode and ground rejection (E5, E6, E7, extended)

E5 gives the common-mode gain of a mirror-loaded pair at the diode node as about 1/(2 gm3 rds5), and so CMRR = gm1 rds5. With triode devices in the sources the differential current per input volt is Gm, while the common-mode current is still the tail node's voltage over its resistance to ground RSS, so we write CMRR = Gm RSS (own). Two paths load the tail node.

- The cascoded tail. By E7, RSS = (1 + eta) gm_c r_oc r_o5. With gm_c = 2 I5/Vov_c = 370 uS at Vov_c = 0.14 V and r_o = 1/(lambda I5) = 385 kOhm for both devices, RSS is about 66 MOhm and Gm RSS about 76 dB at tt (Gm 96.9 uS). This is an estimate, because no committed bench prints the tail's output resistance, and a factor of two in lambda moves it by 6 dB.
- The feed, R_feed in parallel (O7). E5 with R_feed alone gives the column "feed by E5" below, from the OTA run's own Gm and feed_mohm.

| corner | feed by E5 (dB) | cmrr_db | ideal tail | ideal feed | grr_db | ideal tail | ideal feed |
|---|---|---|---|---|---|---|---|
| tt | 84.9 | 85.02 | 85.07 | 85.73 | 78.88 | 78.85 | 78.87 |
| ss_hot | 65.3 | 71.96 | 71.98 | 74.55 | 74.99 | 74.95 | 74.95 |
| ss_cold | 69.9 | 73.05 | 73.07 | 74.13 | 78.25 | 78.23 | 78.23 |
| ff_cold | 89.5 | 94.37 | 94.44 | 95.30 | 82.84 | 82.82 | 82.84 |
| ss_hot_bcs | 65.3 | 71.96 | 71.98 | 74.55 | 74.99 | 74.95 | 74.95 |

All figures in dB, at 100 Hz, from the OTA run at each corner.

What the runs show:

- The tail sets neither CMRR nor ground rejection at any corner. An ideal tail moves CMRR by 0.07 dB or less and ground rejection by 0.04 dB or less.
- The feed still costs CMRR at every corner, 2.6 dB at ss_hot and ss_hot_bcs, 1.1 dB at ss_cold, 0.9 dB at ff_cold and 0.7 dB at tt. At the hot corners, where R_feed is lowest (23.4 MOhm), the feed and not the tail is what still limits. It does not set CMRR alone, since with an ideal feed CMRR still stops at 74.6 dB at ss_hot.
- The feed no longer moves ground rejection (0.04 dB or less), as it did in the first cut (Design review).
- At out the bench reads more than E5 gives for the feed alone at every corner, and at tt more than for the tail alone, because the mirror returns the diode side's common-mode current to tdn, where most of it cancels. What sets the rest is not isolated by any committed copy. The Design notes ("Feed of the degeneration diode") put it down to the unequal drain voltages of M1 and M2, which was not run as a copy.
- CMRR is 72.0 dB at ss_hot and ss_hot_bcs and 73.1 dB at ss_cold, above the 70 dB target.

With mismatch, E6 brings RSS back, because the common-mode current then converts to a differential one in proportion to dgm. The feed's 23 MOhm at the hot corners would then count in full. No committed bench measures CMRR with mismatch.

The specification gives the tail's output resistance the job of setting common-mode and ground rejection. Without mismatch the runs show that it sets neither at any corner, so this stays open.

### 18. Positive-supply rejection (own)

Supply rejection comes from loop gain. Above the dominant pole Cc makes the second stage follow vdda, so the rejection at 100 kHz is the open-loop gain there. Check: psrr_100k_db is 38.7 dB at ss_hot and at least 40.4 dB at the other corners (OTA), against 35 dB.

## Trim DAC

The notes hold no DAC, so this section is our own. Code k leaves (2k - 31) units of differential current between tdn and tdp. One code moves the OTA's input offset by 2 I_u/Gm, which reaches the column divided by the CDS gain of 4 (O6). A set bit steers its group to tdn, which pulls the second stage's gate down and raises out.

- Unit current. Step 10 sets I_u = 250 nA.
- Unit size. Each unit is one 0.4/10 um NMOS, as long as the model allows and near its narrowest width, for the largest overdrive at I_u. Both its noise current (2 I_u/Vov_u) and its current mismatch fall with overdrive. vbn runs the other sinks near 0.2 V of overdrive, so the DAC makes its own gate voltage vbu. The units have no cascode, because the group nodes sit one switch drop below tdp or tdn, which differ by under 0.2 V.
- Reference. xref_sink copies 0.3 of ibias (0.9/2 against 3/2 um, 1.5 uA), xref_cas cascodes it at the common cascode density, and the 2/2 um PMOS mirror feeds it into six units wired as a diode, which sit in the unit array. I_u = 1.5 uA/6 = 250 nA.
- Switches. PMOS of 1/0.5 um, because tdp and tdn sit one VSG below vdda at every corner, so a PMOS gate at 0 V or vclk is fully on or off. They are small to keep tdp and tdn light.
- Inverters. 1/0.5 um PMOS and 0.6/0.6 um NMOS on vclk, the lengths at which the kit rates 3.3 V.

O6 with the OTA run's Gm gives an LSB of 1.29 mV at tt and 1.14 mV at ff_cold. The trim run reads 3% to 12% more at every corner. No committed bench prints the unit current, so the difference is not split between I_u and Gm.

## Bias

The notes hold no bias circuit, so this section is our own.

- ibias diode. At Vov_b = 0.2 V every vbn sink saturates near 0.2 V, and E8 gives (W/L)b = 2 ibias/(K'n Vov_b^2) = 1.47, drawn as 3/2 um. It is a plain diode, because a cascoded one leaves ibias undriven while vbc is low and the operating point fails at ss_cold.
- Sinks on vbn are ratios of the ibias diode at L = 2 um: 5.2 for the tail, 7.33 for M10, 1/6 for the vbp branch and 0.3 for the DAC reference.
- Cascodes on vbc share one current density, the sink's width at half its length, which gives Vov_c = 0.14 V.
- vbc diode. Its VGS puts every sink's drain 0.1 V above saturation, so Vov_cd = Vov_c + Vov_b + 0.1 V = 0.44 V, and (W/L)cd = 2 I_cd/(K'n Vov_cd^2) = 0.052 at the 0.85 uA of xcas_src, drawn as 0.3/6 um.
- vbp. xpbias_sink feeds the 40/10 um PMOS diode xpbias, of which xcas_src and xdeg_src are 1:1 copies. xpbias_sink has no cascode, so that no zero-current state exists.
- xbias_link is 0.5 kOhm of rppd from ibias to vbn and carries no DC current. A long narrow rppd there stalls the operating point.

## What was not run

- No committed bench prints a device's operating point. gm1, Rs, VDS6, Vov8, gm3, gm9, the tail's output resistance and the unit current are design values from the parameters above, checked only through the OTA-level figures.
- No bench prints the slew rate or the OTA's own noise density or power.
- CMRR with mismatch (E6) is not measured.
- The read bench was run at tt and ss_hot only.
