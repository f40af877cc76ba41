# OTA design notes

The OTA is a two-stage Miller amplifier in sg13_hv devices. An NMOS pair with a PMOS current-mirror load drives a PMOS common-source second stage with an NMOS current sink. Each input device has a triode NMOS in series with its source, so the pair's transconductance is set mostly by those devices and not by the input devices' gm. The tail is a cascoded NMOS sink. Compensation is a 1.0 pF cap_cmim in series with an rppd nulling resistor from the first-stage output (tdn) to out.

The OTA also holds the channel's bias. The ibias diode makes vbn, a 1.7 uA branch into a long diode makes the cascode bias vbc, and a PMOS copy of ibias feeds the diode that biases the degeneration gates. The trim DAC steers binary groups of 180 nA units between the mirror's diode node (tdp) and the first-stage output (tdn), and the column load mirrors 5 uA from vbn and vbc.

We followed the design procedure, equations and section names of the lecture notes "Differential Amplifier (lecture notes)". The notes use M1 and M2 for the pair, M3 and M4 for the mirror, M5 for the tail and M6 and M7 for the triode degeneration. We keep those names and add M8 for the degeneration diode, M9 for the second-stage PMOS and M10 for its sink.

## Devices

| name | instance | W/L (um) | current | role |
|---|---|---|---|---|
| M1, M2 | xin_n, xin_p | 44/2 | 9.6 uA | input pair, M1 on inn at the diode side |
| M6, M7 | xdeg_n, xdeg_p | 4.4/1 | 9.6 uA | triode source degeneration, 7.3 kOhm small-signal |
| M8 | xdeg_ref | 1.6/5 | 1.7 uA | diode from the tail that sets the M6 and M7 gate drive |
| M5 | xtail, xtail_cas | 12.9/2, 12.9/1 | 20.8 uA | cascoded tail |
| M3, M4 | xload_d, xload | 7/1 (PMOS) | 12.3 uA | mirror load, including the DAC's share |
| M9 | xout | 20/0.8 (PMOS) | 38.7 uA | second stage |
| M10 | xsink | 22/2 | 38.7 uA | second-stage sink |
| Cc | xcomp | 25.7 x 25.7 cap_cmim | | 1.0 pF Miller capacitor |
| Rz | xnull | 1/36 rppd | | 9.4 kOhm nulling resistor |
| ibias diode | xbias | 3/2 | 5 uA | makes vbn, unit of every vbn mirror |
| vbc diode | xcas_diode, xcas_src | 0.5/5, 7.5/1 (PMOS) | 1.7 uA | cascode bias |
| vbp branch | xpbias_sink, xpbias | 1.2/2, 10/1 (PMOS) | 2.2 uA | PMOS bias for vbc and M8 |
| DAC unit | trim_unit xsink, xcas | 0.4/16, 2/1 | 180 nA | 31 repeated instances |
| DAC reference | xref_* | see trim_dac.spice | 1.4 uA, 1.4 uA | local high-overdrive bias vbu |
| DAC switches | xsw*_n, xsw*_p | 1/0.5 (PMOS) | | steer each group to tdn or tdp |
| column load | col_load xsink, xcas | 3.1/2, 3/1 | 5 uA | cascoded sink |

## Runs

Every figure below comes from the schematic. Figures marked S come from the project's stab testbench (benches/stab.spice, run with `signoff sim signoff/caycol.toml stab --corner C`). The other figures come from plain ngspice decks run outside the repository, with the same corner model sections, temperature and supply as the lock, which were not committed:

| run | configuration |
|---|---|
| S | reset and amplify configurations with cds_stage, trim_dac at code 16 and col_load, loop broken at the OTA's inverting gate by double injection |
| A | OTA and trim_dac at code 16 in unity gain with 3 pF, for the operating point, Gm, PSRR, .noise and vdda current, plus a copy with both inputs driven for CMRR and one with a shifted loop for the gain at out = 0.5 V and 2.5 V |
| T | CDS amplify transient with cds_stage, 2 pF column through 5 kOhm and 2 pF on out, column stepped by 0.5 V, for the slew rate |
| D | OTA and trim_dac in unity gain, DC at codes 0, 15, 16 and 31, for the trim LSB and range |
| L | col_load swept from 0.3 to 1.4 V with the OTA's vbn and vbc |

## Sizing steps

### 1. Tail and second-stage currents from the slew rate

The notes' section on slew rate gives SR = I_SS / C_L. For two stages this reads SR = I5 / Cc inside and SR = I10 / (C_L + Cc) at the output. With Cc = 1.0 pF and C_L = 2 pF, 8 V/us needs I5 of 8 uA and I10 of 24 uA. The tail is set higher, at 20 uA, by the bandwidth and noise in step 2. I10 = 40 uA, because the reset phase needs the output pole well above the crossover.

- Hand: internal slew 19 V/us, output slew 13 V/us.
- Run T, falling output (sink limited): 12.9 V/us at tt, 10.4 V/us at ss_hot, 12.0 V/us at ss_cold, 15.0 V/us at ff_cold. Rising output: 15.6, 12.6, 14.9 and 18.3 V/us.

### 2. Gm and Cc from the bandwidth

The notes' step 2 checks that the output resistance meets the frequency requirement. For a Miller OTA the equivalent check is GBW = Gm / (2 pi Cc). GBW = 10 MHz with Cc = 1.0 pF needs Gm = 63 uS.

- Run A at tt: Gm = 64.3 uS. Over corners Gm runs from 52.6 uS (ss_hot) to 72.2 uS (ff_cold), which is 0.82 to 1.12 times typical, inside the 1.33 that the reset-phase budget allows.
- Run S: gbw_mhz_reset = 10.1 MHz at tt, 7.4 at ss_hot, 9.4 at ss_cold, 12.6 at ff_cold.

### 3. Source degeneration by triode MOSFETs

The notes' section on linearization of Gm by source degeneration, with M6 and M7 in the triode region, gives Gm = gm1 / (1 + gm1 Rs). Because the pair's bulk is vssa, the source also moves the threshold, and we use Gm = gm1 / (1 + (gm1 + gmb1) Rs). A degeneration factor near 2.5 at Gm = 63 uS needs gm1 near 157 uS at 10 uA, so M1 runs in moderate inversion (W/L = 22).

The triode resistance is Rs = 1 / (un Cox (W/L)6 (VGS6 - VT6 - VDS6)). M6, M7 and M8 share the tail as their source and vgdeg as their gate, so VGS6 = VGS8, and with the same body bias VGS6 - VT6 = Vov8 = sqrt(2 I8 / (un Cox (W/L)8)). Rs therefore follows 1/sqrt(un Cox) like 1/gm1, and the factor holds over process. I8 is a PMOS copy of ibias, so the gate drive is made from ibias and carries no vdda ripple.

- Hand: Vov8 = 0.35 V at I8 = 1.5 uA, VDS6 = 60 mV, so M6 stays in the triode region.
- Run A at tt: Vov8 = 0.345 V, VDS6 = 60 mV, Rs = 7.3 kOhm small-signal, gm1 = 149 uS, gmb1 = 30 uS, factor 2.31, Gm = 64.3 uS. The factor is 2.49 at ss_hot, 2.26 at ss_cold and 2.20 at ff_cold.

### 4. Mirror from the input common-mode range

The notes' section on input common-mode range gives VIC(max) = VDD - VSG3 + VTN1. With vref = 2.5 V at vdda = 3.0 V, ss, 0 C and VTN1 near 1.0 V (body-biased at 1.4 V), VSG3 must stay below 1.5 V. The noise budget sets the other bound, because the mirror's gm must stay below 1.2 Gm. W/L = 7 at L = 1 um gives VSG3 = 1.05 V and gm3 = 69 uS.

- Hand at ss_cold: VIC(max) = 3.0 - 1.05 + 1.0 = 2.95 V.
- Run A: M1 is saturated with VDS - VDsat = 0.40 V at ss_cold, 0.37 V at ss_hot and 0.70 V at tt. gm3/Gm is 1.07 at tt and at most 1.15 (ss_hot).

### 5. Pair and second stage from the gain

The notes' section on small-signal gain gives Av = gm1 / (gds2 + gds4) for the first stage. With degeneration the pair's output resistance rises by the degeneration factor and the transconductance is Gm, so A1 = Gm (ro4 || 2.3 ro2). We chose L = 2 um for M1 and M2 because gds2 limits A1. The second stage adds A2 = gm9 / (gds9 + gds10). M9's width is set by step 6, and at out = 2.5 V with vdda = 3.0 V it keeps only 0.5 V of VSD, which limits A2 at ss_hot.

| figure | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| A0 at out = 2.5 V (dB) | 84.5 | 76.5 | 79.5 | 86.6 | S, a0_db |
| A0 at out = 0.5 V (dB) | 80.1 | 77.5 | 79.1 | 81.1 | A |

### 6. Tail from the lower input range, and CMRR

The notes give VIC(min) = VSS + VDS5(sat) + VGS1. Here the input sits at 2.5 V, and the tail node settles at 1.36 V at ss_cold, against the 0.55 V that the cascoded tail needs (0.32 V on the bottom device plus the cascode's saturation). M5 therefore only has to match the bias cascodes' current density.

The notes' section on common-mode rejection gives CMRR = gm1 rds5. With a cascoded tail this is far above 100 dB. What limits the measured CMRR is the difference between the drain voltages of M1 and M2, because the common mode moves both sources while tdp is held by the diode and tdn by the loop, and unequal VDS gives unequal gds. We size M9 so that its VSG at 40 uA is close to VSG3 (tdn 30 mV above tdp at tt). With a wide M9 (64/0.8) the CMRR was 57 dB at ss_hot.

| figure | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| CMRR at 100 Hz (dB) | 94.6 | 75.3 | 78.0 | 87.6 | A |

### 7. Stability

The reset phase is the hard case: unity gain through the PMOS S_rst of cds_stage, with the 2 pF load, Cs to the column and the column's 2 pF behind 5 kOhm. Rz puts a left-half-plane zero near the output pole. It is 9.4 kOhm against 2/gm9 = 8.7 kOhm (gm9 = 229 uS at tt).

| figure | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| pm_reset_deg | 58.1 | 60.0 | 61.6 | 55.6 | S |
| pm_amp_deg | 87.7 | 88.3 | 89.0 | 86.9 | S |
| reset crossover (MHz) | 7.9 | 5.9 | 7.4 | 9.7 | S, ugf_hz_reset |
| amplify crossover (MHz) | 1.82 | 1.36 | 1.72 | 2.24 | S, ugf_hz_amp |

### 8. Noise and supply rejection

We state the excess noise factor as ENF = Sv Gm / (4kT), with Sv the input-referred density at 1 MHz from .noise (run A). At tt the thermal (channel) noise alone gives 4.1, and with the flicker and induced gate noise that remain at 1 MHz it is 5.1 (36 nV/rtHz). The degeneration devices (about 1.6), the mirror (1.7) and the pair (0.5) dominate, and the DAC adds 0.3. At ss_hot the thermal ENF is 4.5. The integrated output noise in unity gain with 3 pF, 1 kHz to 100 MHz, is 170 uV at tt and 187 uV at ss_hot.

Positive-supply rejection in unity gain with 3 pF, at 100 kHz (run A): 40.2 dB at tt, 37.5 dB at ss_hot, 39.6 dB at ss_cold and 42.1 dB at ff_cold.

### 9. Current and power

At tt the OTA, its bias and the trim DAC draw 76.9 uA from vdda including the 5 uA of ibias, which is 254 uW (run D at code 16). The tail carries 20.8 uA (1.7 uA of it through M8), the second stage 38.7 uA, and the vbp and vbc branches 2.2 uA and 1.7 uA. The DAC draws 5.6 uA through its units and 2.7 uA in its reference.

## Trim DAC

The unit current is 180 nA at gm/Id near 4.7, from a local diode (vbu) fed by a 1.4 uA copy of ibias. vbn runs the other mirrors near 0.2 V of overdrive, which would give the units three times the noise current. Each unit is a cascoded sink (trim_unit) repeated 31 times, so every unit has its own mismatch draw. A set bit steers its group to tdn through a PMOS switch, which raises out. Code k gives (2k - 31) units of differential current, and the LSB referred to the column is 2 I_unit / (4 Gm) = 1.40 mV at Gm = 64.3 uS.

| figure | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| LSB at the column (mV) | 1.39 | 1.69 | 1.38 | 1.26 | D, codes 15 to 16 |
| range below code 16 (mV) | 22.6 | 27.4 | 22.3 | 20.4 | D, codes 16 to 0 |
| range above code 16 (mV) | 21.1 | 25.7 | 20.9 | 19.0 | D, codes 16 to 31 |

A full step from code 0 to code 15 settles at the output within 0.5 us (transient of run D at tt).

## Column load

The cascode shares the bias cascodes' current density. Run L gives 4.96 uA at col = 0.6 V and 4.95 uA at 0.45 V at tt, and 4.92 uA at 0.45 V at ss_cold.

## Open points

- The ENF by the definition above is 4.1 (thermal) at tt and 4.5 at ss_hot, slightly above the target of 4, although gm3 stays below 1.2 Gm. A lower gm3 raises VSG3, which costs CMRR and input range at ss_hot.
- The degeneration factor is 2.3 at tt instead of 2.5. Gm is on target, with gm1 at 149 uS instead of 157 uS.
- The operating point needs care in the testbenches. A cascoded ibias diode, a long narrow rppd between ibias and vbn, and a 100 GOhm DC path at the island each made the operating point fail at ss_cold, and ngspice then fell back to a transient operating point that was wrong.
