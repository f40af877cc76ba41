# caycol datasheet

caycol reads one 3T pixel column through a correlated double sampling stage with a gain of 4 and a
5-bit dark-level trim. The output falls from vref at dark to vref minus 2 V at a full 0.5 V pixel
swing, and is held for the next stage from phs opening to the start of the next row. The OTA and
the trim DAC form one drawn core. Every figure here comes from the channel with that core drawn
and extracted and the pixel, column load and CDS stage as schematics, unless it is marked
otherwise. The README names the bench and command of each. A timed real-number model in
SystemVerilog (model/caycol_model.sv), fitted at each corner, stands in for the channel in long
records such as the trim yield, and the production trim procedure runs as synthesisable logic
(rtl/trim_engine.sv).

## Pins

| pin | level | function |
|---|---|---|
| vdda | 3.0 to 3.6 V | analog supply |
| vclk | 3.0 to 3.3 V, at most vdda | supply of the clock drivers and trim inverters |
| vssa | 0 V | ground and substrate |
| vpix | 2.3 V | pixel reset drain and follower drain |
| rs, rst | 0 to 3.6 V | row select and pixel reset, from the row logic |
| vref | 2.5 V | CDS reference, dark output level |
| ibias | 5 uA | bias current, sunk by the channel from a source on vdda |
| phr, phs | 0 to vclk | reset and input-sample clocks, high closes S_rst and S_in |
| trim4 to trim0 | 0 or vclk | trim code, static during a read, code 16 after reset |
| col | 0.6 to 1.3 V | column line, 2 pF of wire |
| out | 0.5 to 2.5 V | held output, into up to 2 pF |

## Reads

![dark and full read](read_tt.png)

The figure shows the reset row, a dark read and a full read at tt (read bench, extracted core,
this landing; `make plots` makes it again). The column dips between rows while
rs is low, because the column load discharges the 2 pF wire until the next row's follower takes it
back. This happens outside both sampling windows.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|
| output swing, 0.5 V read (V) | 1.96 to 2.04 | 1.986 | 1.987 | 1.987 | 1.985 | 1.985 |
| CDS gain | 3.92 to 4.08 | 3.974 | 3.976 | 3.976 | 3.972 | 3.971 |
| settling to 2 mV (us) | at most 1.5 | 0.63 | 0.89 | 0.69 | 0.60 | 0.67 |
| power (uW) | at most 320 | 288 | 261 | 263 | 315 | 261 |
| ripple rejection on vdda (dB) | at least 24 | 28.7 | 29.7 | 29.5 | 27.3 | 27.7 |
| INL (% of 0.5 V) | at most 0.2 | 0.0014 | 0.0013 | 0.0014 | 0.0005 | 0.0014 |
| read noise, estimate (uV rms) | at most 300 | 236 | 251 | 213 | 235 | 282 |
| phase margin, amplify / reset (deg) | 60 / 45 | 88.2 / 57.2 | 89.5 / 59.6 | 90.4 / 61.9 | 87.2 / 54.2 | 87.3 / 52.1 |
| phase margin of the core alone in unity gain, 2 pF (deg) | at least 45 | 62.9 | 64.7 | 67.3 | 59.4 | 56.6 |
| model against transistors, dark / full read (mV) | at most 2 | 0.07 / 0.14 | 0.02 / 0.09 | 0.05 / 0.11 | 0.12 / 0.20 | 0.04 / 0.13 |

Corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, 0 C), ff_cold (3.6 V, 0 C)
and ss_hot_bcs (3.0 V, 85 C, smallest resistors and capacitors). Noise is referred to the column
and is an estimate from static noise analyses plus the computed kTC of each sample
(doc/design_notes.md). The gain sits 0.65% below 4 because the extracted core puts 1.6 fF from the
island to out beside Cf. The core's own margin comes from the core_stab bench of
signoff/core.toml, and the model rows from the model bench (both `signoff sim`, this landing).

![loop gain](loop_gain.png)

The loop gain of both phases at every corner (stab bench) shows the reset phase as the harder
case. Its loop closes at 6.3 to 10.5 MHz, against 1.5 to 2.5 MHz in the amplify phase, where the
feedback factor is near 0.2.

![noise density](noise_spectrum.png)

The noise figure rests on three static analyses (noise bench). At 100 kHz the island sees
36.4 nV/sqrt(Hz) at tt and 46.2 nV/sqrt(Hz) at ss_hot_bcs in the reset configuration, and out
68.1 and 88.2 nV/sqrt(Hz) in hold. The smallest capacitors of ss_hot_bcs raise both.

Ripple on vpix is not rejected. vpix is the pixel's reset drain, and in a hard-reset 3T pixel its
ripple at the two reset instants is not correlated, so it reaches the column almost whole: 20 mV
at 100 kHz on vpix gives 1.5 dB of rejection in a dark read and 1.8 dB in a full read (vpix ripple
bench, `make vpix-ripple`, tt). vpix must be filtered by the sensor.

## Row timing

| time | event |
|---|---|
| 0 | rs rises, phr and phs closed, the column settles to Vsig |
| 2.0 us | phr opens, Vsig is held on Cs |
| 2.2 to 2.4 us | rst pulse, hard reset of the photodiode to vpix |
| 5.0 us | phs opens, Vrst is held and the output is valid |
| 7.5 us | the next stage samples out |
| 7.8 us | rs falls, next row at 8.0 us |

The frame reset of a pixel is the rst pulse of its own previous read, with rs high (rolling reset).
A shutter reset with rs low, while another row owns the column, is not supported: the follower's
source floats up while rs is low, and when rs rises the follower takes charge from the floating
photodiode, so the dark level moves by -16.5 mV referred to the column, about three quarters of
the trim range (shutter bench, `make shutter`, tt, schematic of every block, earlier landing).

Light must not reach the photodiode between the end of the rst pulse and phs opening. Under
continuous light the reset sample carries 2.6 us of the next frame's integration, so the column
difference reads low by Iph x 2.6 us / Cpd times the follower's gain of about 0.85, and the column
keeps moving while the output settles (light bench, `make light`).

## Trim

The trim code moves the dark level upwards with the code. Spans run from zero dark offset to the
dark level at code 0 (below) and code 31 (above), referred to the column (trim bench).

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|
| span below zero offset (mV) | at least 15 | 23.2 | 27.1 | 22.6 | 21.6 | 27.3 |
| span above zero offset (mV) | at least 15 | 20.9 | 24.9 | 20.3 | 19.0 | 24.7 |
| step per code (mV) | | 1.40 | 1.64 | 1.36 | 1.27 | 1.64 |

The production procedure (rtl/trim_engine.sv) reads the dark output at codes 8, 16 and 24, fits a
line and takes the nearest code. It rejects the part on a missing reading, a slope of the wrong
sign or outside half to twice the nominal 5.72 mV per code at the output, a middle reading more
than one nominal step from the mean of the outer two, or a fitted code outside -0.5 to 31.5.

The production sequence (tb/trim_tester.sv) sets each probe code, reads one dark row, passes the
three readings in microvolts at the output to the engine and sets the code that it returns. The
same sequence runs on the transistors in the offset bench and on the model in the logic bench
and the yield record below.

![offset before and after trim](offset_trim.png)

Over 20 fixed-seed mismatch samples at tt (offset bench, `make plots`), the dark offset before
trim has a sigma of 0.84 mV at the column and runs from -1.76 to +1.82 mV. The procedure picks
codes 15 to 17, and the worst offset after trim is 0.66 mV against the 1.5 mV row.

The trim yield is a model record (`make trim-yield`). The sequence trims 1000 parts at each
corner's fitted parameters, with output offsets drawn at the raw sigma of the offset bench
(0.84 mV at the column) and at three times it, from a fixed seed. No part was rejected and
none passed outside 1.5 mV. The worst trimmed part sits near half a code, which is 0.65 to
0.84 mV at the column over the corners.

| corner | spread | trimmed within 1.5 mV | rejected | worst after trim (mV) |
|---|---|---|---|---|
| tt | 1 sigma | 100.0% | 0.0% | 0.707 |
| tt | 3 sigma | 100.0% | 0.0% | 0.712 |
| ss_hot | 1 sigma | 100.0% | 0.0% | 0.837 |
| ss_hot | 3 sigma | 100.0% | 0.0% | 0.848 |
| ss_cold | 1 sigma | 100.0% | 0.0% | 0.691 |
| ss_cold | 3 sigma | 100.0% | 0.0% | 0.703 |
| ff_cold | 1 sigma | 100.0% | 0.0% | 0.654 |
| ff_cold | 3 sigma | 100.0% | 0.0% | 0.657 |
| ss_hot_bcs | 1 sigma | 100.0% | 0.0% | 0.835 |
| ss_hot_bcs | 3 sigma | 100.0% | 0.0% | 0.845 |

The self-checking logic bench (tb/trim_bench.sv, logic bench) runs the sequence on the model with
known offsets of both signs, at each end of the code range and 0.2 code beyond the -0.5 to 31.5 window, with a lost
reading and a corrupted middle reading. It reports 0 failures on an ideal and a bowed trim line,
and the reset test of trim_engine finds no unknown output.

## Trim logic

rtl/trim_engine.sv is synthesisable and takes readings in microvolts at the output, two's
complement.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | clock, 50 MHz or slower |
| rst_n | in | 1 | asynchronous reset, low active, released from a register on clk |
| start | in | 1 | starts one fit on the readings below |
| r8, r16, r24 | in | 19 | dark readings at codes 8, 16 and 24 (uV) |
| v8, v16, v24 | in | 1 | each reading is present |
| busy | out | 1 | a fit is running |
| done | out | 1 | one cycle at the end of a fit |
| fail | out | 1 | the part is rejected |
| reason | out | 3 | none, missing, sign, slope, middle, range (0 to 5) |
| code | out | 5 | the chosen code, 16 after reset and on a fail |
| unclamped_milli | out | 18 | the fitted code times 1000, before rounding |

A fit takes about 40 clock cycles. The engine has 129 flip-flops and 1203 cells after synthesis
(16,060 um2 of cells), 1363 cells on 39,249 um2 of core after placement and routing at 45.6%
utilisation. At a 20 ns clock its worst slack is 0.307 ns at the slow library and 0.100 ns at the
fast library, both on hold, with a 5% derate, and the routed layout has no routing or antenna
violation (flow bench). One engine serves every column of a sensor in turn.

## Area and floorplan

![drawn core](core_layout.png)

The figure is the drawn layout of the core (`make layout-png`, from layout/core.tcl). The core
(OTA and trim DAC) covers 9083 um2 with 771 fF of extracted wiring (signoff/core.toml). The input
pair is a cross-quad with dummies, the DAC units sit in a common-centroid array with dummies, and
the mirror is interdigitated. The pixel, column load, CDS stage and its capacitors are not drawn.

## Model

model/caycol_model.sv is a timed real-number model of the channel for Icarus. While phr is high
its output relaxes to vref + Vos(code). At the falling edge of phr it stores the column and steps
by the S_rst charge, then slews and settles with a time constant towards
vref + Vos(code) + step_rst - G (col - stored column). At the falling edge of phs it steps by the
S_in pedestal, which moves with the column level, and holds. Parameters are read from a file
given by `+model_params=FILE`, and a missing or unreadable file stops the run.

The model bench fits every parameter at the corner it runs at, from block runs of the column
load, CDS stage and extracted core driven through 5 kOhm from a column source. Vos(code) comes
from an operating point at each of the 32 codes. It then reads a dark and a full row of the whole
channel on transistors, plays the same column and clocks into the model, and compares the held
outputs.

| parameter | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| G | 3.9735 | 3.9754 | 3.9755 | 3.9709 | 3.9704 |
| Vos(16), output (mV) | 3.07 | 3.63 | 2.99 | 2.81 | 3.63 |
| Vos(31) - Vos(0), column (mV) | 44.2 | 52.1 | 43.0 | 40.6 | 52.1 |
| S_rst step, output (mV) | -9.96 | -8.44 | -8.53 | -11.41 | -9.99 |
| S_in pedestal at a 1.275 V column, output (mV) | 4.96 | 3.18 | 3.23 | 5.89 | 3.89 |
| pedestal slope (mV per V of column) | -4.06 | -3.77 | -3.58 | -4.59 | -4.57 |
| slew rate (V/us) | 12.1 | 10.0 | 11.4 | 13.5 | 11.9 |
| settling time constant (ns) | 91.7 | 63.2 | 108.9 | 81.0 | 40.9 |
| dark / full error against transistors, column (mV) | 0.07 / 0.14 | 0.02 / 0.09 | 0.05 / 0.11 | 0.12 / 0.20 | 0.04 / 0.13 |

The figures come from `make model` (model bench, `signoff sim` at each corner, this landing).
Each run leaves its parameter file as model.params in its run folder. The pedestal is fitted at a
column of 1.275 V and 0.875 V, and the model takes it along that line to the column of each read
(1.20 V in a read at tt). Vos(16) is the same at ss_hot and ss_hot_bcs
because resistor and capacitor corners do not move an operating point.

![trim transfer](trim_transfer.png)

The dark level at each code (Vos(code) plus both steps) rises by 5.2 mV a code at ff_cold and
6.7 mV a code at the hot corners at the output, and crosses zero between codes 16 and 17 at every
corner.

## Saturated pixel

A saturated pixel turns its follower off, and the column load would pull the column to 0 V. A clamp
in the column load holds it near 0.43 V, below the lowest column level of a full read. The stress
bench (`make stress`, ff_cold) reads a pixel dark, full, six times past full and dark again. The
column is held at 0.428 V and falls to 0.316 V for a moment while the clamp catches it, and out
clips at 0 V. The dark read that follows differs from the first by -0.05 mV at the column once the
pixel's own reset lag (6.8 mV, carried by the column difference) is taken out, so the channel
recovers within the saturated row.

The highest voltages over the three reads at ff_cold (3.6 V, vclk 3.3 V, vrow 3.6 V) are:

| device group | gate-source (V) | drain-source (V) | length of the devices above 3.0 V gate-source |
|---|---|---|---|
| pixel reset | 2.30 | 2.67 | |
| pixel follower | 1.54 | 2.08 | |
| pixel select | 3.28 | 1.14 | 0.6 um |
| column load and clamp | 1.14 | 3.28 | |
| S_in | 3.19 | 0.82 | 0.6 um |
| S_rst and its dummy | 3.26 | 2.64 | 0.6 um (NMOS), 0.5 um (dummy) |
| CDS clock drivers | 3.30 | 3.31 | 0.6 um (NMOS), 0.5 um (PMOS) |
| OTA | 1.47 | 3.60 | |
| trim inverters | 3.30 | 3.30 | 0.6 um (NMOS), 0.5 um (PMOS) |
| trim DAC | 3.54 | 3.52 | 0.5 um (PMOS switches) |

For a switch, the source is the lower diffusion of an NMOS and the higher of a PMOS. The trim DAC's
PMOS switches exceed the kit's 3.3 V gate-source rating while out is pulled low and tdn rises
towards vdda. The OTA's output device sees 3.54 V from gate to drain, with its gate-source under
1.5 V, while out clips. Lifetime is not simulated.

## Known limits

- The trim DAC's switches see up to 3.54 V gate-source at vdda = 3.6 V, above the 3.3 V rating
  (signoff/pending, gate_stress_trim_switches).
- vrow puts 3.6 V from gate to bulk on the pixel's reset and select devices at every supply.
- Ripple on vpix passes to the column almost whole.
- The CDS stage, pixel and column load are not drawn. A drawn CDS stage adds strays to the island,
  each fF to a clock moving the dark level by 3 to 4 mV at the column, which the trim spans of at
  least 19 mV must absorb.
- The 32 dB stretch goal for ripple rejection is missed at every corner.
- The model holds the S_rst step constant. With the column at 0.87 V in place of 1.27 V during phr
  the step is 0.2 mV larger at the output (0.05 mV at the column), which the model leaves out.
