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

The figure shows the reset row, a dark read and a full read at tt (read bench,
`signoff run signoff/caycol.toml`, extracted core; `make plots` makes it again). The column dips
between rows while rs is low, because the column load discharges the 2 pF wire until the next
row's follower takes it back. This happens outside both sampling windows.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|
| output swing, 0.5 V read (V) | 1.96 to 2.04 | 1.999 | 1.998 | 1.999 | 1.999 | 1.998 |
| CDS gain | 3.92 to 4.08 | 3.9987 | 3.9987 | 3.9989 | 3.9987 | 3.9986 |
| settling to 2 mV, from the rst rise (us) | at most 1.5 | 1.01 | 1.13 | 1.02 | 0.93 | 1.04 |
| power (uW) | at most 320 at tt | 299.6 | 270.6 | 273.6 | 328.9 | 270.7 |
| ripple rejection on vdda (dB) | at least 24, stretch 32 | 36.0 | 34.3 | 35.9 | 36.3 | 34.2 |
| INL (% of 0.5 V) | at most 0.2 | 0.0007 | 0.0007 | 0.0006 | 0.0006 | 0.0008 |
| read noise, estimate (uV rms) | at most 300 | 235 | 251 | 212 | 233 | 282 |
| phase margin, amplify / reset (deg) | 60 / 45 | 87.5 / 57.1 | 88.7 / 59.2 | 89.6 / 61.9 | 86.5 / 54.0 | 86.6 / 52.1 |
| phase margin of the core alone in unity gain, 2 pF (deg) | at least 45 | 62.9 | 64.3 | 67.3 | 59.7 | 56.5 |
| model against transistors, dark / full read (mV) | at most 2 | 0.06 / 0.14 | 0.02 / 0.09 | 0.04 / 0.12 | 0.08 / 0.18 | 0.02 / 0.13 |

Corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, 0 C), ff_cold (3.6 V, 0 C)
and ss_hot_bcs (3.0 V, 85 C, smallest resistors and capacitors). Noise is referred to the column
and is an estimate from static noise analyses plus the computed kTC of each sample
(doc/design_notes.md). The table comes from the read, ripple, inl, noise, stab and model benches
of `signoff run signoff/caycol.toml`, extracted core, except the core's own margin, which comes
from the core_stab bench of `signoff run signoff/core.toml` (extracted core alone). The gain sits
0.03% below 4 at every corner, and the extracted core puts 0.10 fF from the island to out beside
Cf. Settling is timed from the rising edge of the 0.5 us rst pulse. The power row is judged at tt;
at ff_cold (3.6 V) the channel draws 328.9 uW. Ripple rejection meets the 32 dB stretch at every
corner.

![loop gain](loop_gain.png)

The loop gain of both phases at every corner (stab bench, same run, extracted core) shows the
reset phase as the harder case. Its loop closes at 6.3 to 10.5 MHz, against 1.5 to 2.6 MHz in the
amplify phase, where the feedback factor is near 0.2. The amplify curve starts at 300 kHz, because
below it the drawn core's own capacitance from inn to its gain nodes closes inner loops that the
stab bench's break at the core's pin leaves closed (see benches/stab.spice).

![noise density](noise_spectrum.png)

The noise figure rests on three static analyses (noise bench, same run, extracted core). At
100 kHz the island sees 36.3 nV/sqrt(Hz) at tt and 46.5 nV/sqrt(Hz) at ss_hot_bcs in the reset
configuration, and out 69.9 and 91.7 nV/sqrt(Hz) in hold. The island reads the same
46.5 nV/sqrt(Hz) at ss_hot, so its rise comes with heat and slow devices, while the smallest
capacitors of ss_hot_bcs raise the held output's density from 83.5 to 91.7 nV/sqrt(Hz).

Ripple on vpix is not rejected. vpix is the pixel's reset drain, and in a hard-reset 3T pixel its
ripple at the two reset instants is not correlated, so it reaches the column almost whole: 20 mV
at 100 kHz on vpix gives 1.6 dB of rejection in a dark read and 1.8 dB in a full read (vpix ripple
bench, `make vpix-ripple`, tt, extracted core). vpix must be filtered by the sensor.

## Row timing

| time | event |
|---|---|
| 0 | rs rises, the column settles to Vsig through the closed S_in |
| 2.0 us | phr opens, Vsig is held on Cs |
| 2.2 to 2.7 us | rst pulse, hard reset of the photodiode to vpix |
| 5.0 us | phs opens, Vrst is held and the output is valid |
| 7.5 us | the next stage samples out |
| 7.8 us | rs falls |
| 7.85 us | phr and phs close for the next row, which starts at 8.0 us |

The frame reset of a pixel is the rst pulse of its own previous read, with rs high (rolling reset).
The rst pulse is 0.5 us long, because a 0.2 us pulse leaves 6 to 7 mV of reset lag at the column
after a full or saturated read (under 0.5 mV at 0.5 us, worst 0.45 mV at ss_hot, stress bench,
extracted core). phr and phs close after rs falls, so that the charge S_rst moves
when it closes after a clipped read drags the column while no select gate is high.

A shutter reset with rs low, while another row owns the column, is not supported: the follower's
source floats up while rs is low, and when rs rises the follower takes charge from the floating
photodiode, so the dark level moves by -61.7 mV referred to the column (shutter bench,
`make shutter`, tt, extracted core). Exposure control needs a shutter scheme of its own.

Light must not reach the photodiode between the end of the rst pulse and phs opening. Under
continuous light the reset sample carries 2.3 us of the next frame's integration, so the column
difference reads low by Iph x 2.3 us / Cpd times the follower's gain of about 0.85, and the column
keeps moving while the output settles (light bench, `make light`).

## Trim

The trim code moves the dark level upwards with the code. We take the trim step as the mean change
of the dark level per code, that is the dark level at code 31 less that at code 0, over 31, and
refer it to the column. Every step per code in this datasheet is meant that way. The spans run
from zero dark offset to the dark level at code 0 (below) and at code 31 (above), also at the
column.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|
| span below zero offset (mV) | at least 15 | 21.9 | 26.5 | 21.4 | 19.8 | 26.4 |
| span above zero offset (mV) | at least 15 | 20.6 | 24.3 | 19.6 | 18.8 | 24.4 |
| trim step (mV) | | 1.37 | 1.64 | 1.32 | 1.24 | 1.64 |
| change from code 15 to code 16 (mV) | | 1.33 | 1.59 | 1.30 | 1.20 | 1.61 |
| dark level at code 16 (mV) | | 0.06 | -0.26 | -0.21 | 0.10 | -0.17 |

The table comes from the trim bench of `signoff run signoff/caycol.toml`, extracted core: the OTA
and trim DAC drawn and extracted, the pixel, column load and CDS stage as schematics. The bench
holds the dark output at codes 0, 15, 16 and 31, and every row is referred to the column. The
trim step follows from codes 0 and 31 as defined above. The change from code 15 to code 16 is the
bench's own figure, given beside it; it is not a trim step in the sense of this datasheet.

The production procedure (rtl/trim_engine.sv) reads the dark output at codes 8, 16 and 24, fits a
line and takes the nearest code. It works at the output, with a nominal step of 5.72 mV per code
there, which is a trim step of 1.43 mV at the column. It rejects the part on a missing reading, a
slope of the wrong sign or outside half to twice the nominal step, a middle reading more than one
nominal step from the mean of the outer two, or a fitted code outside -0.5 to 31.5.

The production sequence (tb/trim_tester.sv) sets each probe code, reads one dark row, passes the
three readings in microvolts at the output to the engine and sets the code that it returns. The
same sequence runs on the transistors in the offset bench and on the model in the logic bench
and the yield record below.

![offset before and after trim](offset_trim.png)

Over 20 fixed-seed mismatch samples at tt, the dark offset before trim has a sigma of 0.70 mV at
the column and runs from -1.70 to +1.30 mV. The procedure picks codes 15 to 17, and the worst
offset after trim is 0.64 mV, at sample 5, against the 1.5 mV row (offset bench,
`signoff run signoff/caycol.toml`, extracted core with mismatch). The figure above shows the same
20 samples of that run (`scripts/plot_datasheet.py offset`).

The trim yield is a model record (`make trim-yield`, here `python3 scripts/trim_yield.py` on the
model.params files of the model bench and the offset samples of `signoff run
signoff/caycol.toml`, so the model's parameters are fitted on the extracted core). The sequence
trims 1000 parts at each corner's fitted parameters, with output offsets drawn at the raw sigma of
the offset bench (0.70 mV at the column) and at three times it, from a fixed seed. No part was
rejected and none passed outside 1.5 mV. The worst trimmed part sits near half a trim step, which
is 0.62 to 0.82 mV over the corners.

| corner | spread | trimmed within 1.5 mV | rejected | worst after trim (mV) |
|---|---|---|---|---|
| tt | 1 sigma | 100.0% | 0.0% | 0.680 |
| tt | 3 sigma | 100.0% | 0.0% | 0.687 |
| ss_hot | 1 sigma | 100.0% | 0.0% | 0.806 |
| ss_hot | 3 sigma | 100.0% | 0.0% | 0.823 |
| ss_cold | 1 sigma | 100.0% | 0.0% | 0.651 |
| ss_cold | 3 sigma | 100.0% | 0.0% | 0.664 |
| ff_cold | 1 sigma | 100.0% | 0.0% | 0.616 |
| ff_cold | 3 sigma | 100.0% | 0.0% | 0.631 |
| ss_hot_bcs | 1 sigma | 100.0% | 0.0% | 0.805 |
| ss_hot_bcs | 3 sigma | 100.0% | 0.0% | 0.816 |

The self-checking logic bench (tb/trim_bench.sv, logic bench) runs the sequence on the model with
known offsets of both signs, at each end of the code range and 0.2 code beyond the -0.5 to 31.5
window, with a lost reading and a corrupted middle reading. The reset testbench of trim_engine
checks the reset state after each reset and every output for unknown values at both clock edges
from the first reset on, and its failed checks count among the bench's failures. The bench
reports 0 failures on an ideal and a bowed trim line and 0 unknown output values (logic bench,
`signoff run signoff/caycol.toml`). It runs the model in Icarus with two fixed parameter files
(tests/cases/trim_*.params) in place of fitted ones, so no extracted or schematic netlist enters
it.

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

A fit ends 37 clock cycles after the edge that takes start, when done rises, for one fit of the
reset testbench's readings (Icarus on the present rtl/trim_engine.sv, a run of its own outside
`signoff run`). The engine has 129 flip-flops and 1203 cells after synthesis (16,060 um2 of
cells), and 1363 cells on 39,249 um2 of core after placement and routing at 45.6% utilisation. At
a 20 ns clock its worst slack is 0.307 ns at the slow library and 0.100 ns at the fast library,
both on hold, with a 5% derate, and the routed layout has no routing or antenna violation. One
engine serves every column of a sensor in turn.

The figures come from the flow bench of `signoff run signoff/caycol.toml` (`python3
scripts/flow_bench.py`, the kit's ORFS flow for ihp-sg13g2 on 3 threads, 247 s) on the present
RTL; the synthesis counts are from that flow's synthesis report. They describe the routed
trim_engine, not the analog core. Its timing reads the one SPEF that OpenRCX extracts at the end
of the flow with the platform's only rule set, which is nominal RC. Both library corners (slow at
1.08 V and 125 C, fast at 1.32 V and -40 C) are timed with that SPEF, and no minimum or maximum
RC corner is timed. The flow repairs hold to 0.1 ns to leave room for minimum RC, which it does
not time.

## Area and floorplan

![drawn core](core_layout.png)

The figure is the drawn layout of the core (`make layout-png`, from layout/core.tcl). The core
(OTA and trim DAC) covers 12885 um2 with 871.1 fF of extracted wiring (core.area_um2 and
core.wiring_fF, `signoff run signoff/core.toml`, SIGNOFF PASS). The input pair is a cross-quad
with dummies, the DAC units sit in a common-centroid array with dummies, and the mirror is
interdigitated between dummies. Cc (1.3 pF) sits above the core, at the top left, clear of every
device and routing channel, so that nothing runs under its bottom plate. The 0.15 pF cap on vbt
sits at the right edge beside the DAC row, clear of every track. The pixel, column load, CDS stage
and its capacitors are not drawn.

## Model

model/caycol_model.sv is a timed real-number model of the channel for Icarus. It is first order.
While phr is high its output relaxes to vref + Vos(code). At the falling edge of phr it stores the
column and steps by the S_rst charge, then slews and settles with one time constant towards
vref + Vos(code) + step_rst - G (col - stored column). At the falling edge of phs it steps by the
S_in pedestal, which moves linearly with the column level, and holds. Parameters are read from a
file given by `+model_params=FILE`, and a missing or unreadable file stops the run.

The model leaves out:

- the output's kick after the phr edge, which it takes as a clean step. At tt the transistors sit
  up to 12 mV above the model at the output 1 ns after the edge, and within 1 mV of it from 77 ns
  after.
- nonlinear slewing. The model slews at the fitted peak rate from the first moment, so in the full
  read at tt it runs up to 0.32 V ahead of the transistors at the output 0.15 us after the rst
  edge (0.51 V at ss_cold), and its settling time differs from theirs by up to 0.12 us (table).
- the S_rst step's dependence on the column level. With the column at 0.875 V in place of 1.275 V
  during phr the step is 0.22 mV larger at the output (0.055 mV at the column) at tt.
- noise, supply ripple and mismatch. A part's offset enters as an added output shift.

The model bench fits every parameter at the corner it runs at, from block runs of the column
load, CDS stage and core driven through 5 kOhm from a column source. Vos(code) comes from an
operating point at each of the 32 codes. It then reads a dark and a full row of the whole channel
on transistors, plays the same column and clocks into the model, and compares the held outputs.
Two reads that the fit never saw check it as well (row model_heldout): a dark read at code 31 and
a read at code 16 at half the full read's photocurrent, which swings the column by 0.254 to
0.255 V. The settling time of the full read is measured on the model's own waveform as the read
bench measures it on the transistors.

The model_fit bench runs the fit's first row alone, and the S_rst halves and the dummy alone at
the sizes of circuits/cds_stage.spice with their terminals held at vref, which gives the charge
each releases as it opens. The S_rst step is -(k q_srst + q_dummy)/Cf, with q_srst from both S_rst
halves, q_dummy from the dummy, and k the share of q_srst that lands on the island. A fast gate
edge gives k = 0.5, and a slow one lets the charge divide by the capacitance on each side of the
switch, which puts k near a third. Row model_srst_step holds k within 0.25 to 0.55. A dummy gated
by the wrong phase reads as k above 1.

| parameter | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| G | 3.9982 | 3.9982 | 3.9984 | 3.9981 | 3.9979 |
| Vos(16), output (mV) | -0.004 | -0.021 | -0.012 | 0.002 | -0.021 |
| trim step, column (mV) | 1.37 | 1.64 | 1.32 | 1.24 | 1.64 |
| S_rst step, output (mV) | -4.96 | -4.38 | -4.42 | -5.49 | -4.88 |
| island's share k of the S_rst charge | 0.429 | 0.426 | 0.428 | 0.428 | 0.422 |
| S_in pedestal at a 1.275 V column, output (mV) | 4.89 | 3.15 | 3.19 | 5.79 | 3.85 |
| pedestal slope (mV per V of column) | -4.07 | -3.77 | -3.57 | -4.62 | -4.58 |
| slew rate (V/us) | 10.3 | 8.9 | 10.2 | 11.3 | 10.8 |
| settling time constant (ns) | 52.2 | 96.6 | 16.7 | 33.9 | 75.8 |
| dark / full error against transistors, column (mV) | 0.06 / 0.14 | 0.02 / 0.09 | 0.04 / 0.12 | 0.08 / 0.18 | 0.02 / 0.13 |
| held-out error, code 31 dark / 0.25 V read, column (mV) | 0.04 / 0.11 | 0.02 / 0.06 | 0.01 / 0.09 | 0.05 / 0.13 | 0.04 / 0.08 |
| settling to 2 mV of the full read, transistors / model (us) | 1.01 / 0.95 | 1.13 / 1.10 | 1.02 / 0.90 | 0.93 / 0.88 | 1.04 / 1.00 |

The figures come from the model bench of `signoff run signoff/caycol.toml`, extracted core: the
OTA and trim DAC drawn and extracted, the pixel, column load and CDS stage as schematics, with
the S_rst PMOS at 7.0/0.5 um and the dummy at 2.5/0.5 um, both wells on vdda, and the 0.5 us rst
pulse. k comes from the model_fit bench of the same run. The kick, slewing and column-level
figures in the list above come from the same model bench's transistor and model waveforms
(read.dat, model_wave.txt) and fit rows. Each run leaves its parameter file as model.params in its
run folder. The pedestal is fitted at a column of 1.275 V and 0.875 V, and the model takes it
along that line to the column of each read (1.20 V in a read at tt). Vos(16) is the same at
ss_hot and ss_hot_bcs because resistor and capacitor corners do not move an operating point.

![trim transfer](trim_transfer.png)

The dark level at each code (Vos(code) plus both steps) rises by a trim step of 1.24 mV at ff_cold
to 1.64 mV at the hot corners. It crosses zero between codes 15 and 16 at ff_cold and between
codes 16 and 17 at the other corners (model bench of `signoff run signoff/caycol.toml`, extracted
core). The curve is drawn from the model.params files of those runs.

## Ratings and overload

The kit rates its HV devices at 3.3 V from gate to source and from gate to drain at lengths of at
least 0.6 um (NMOS) and 0.5 um (PMOS), and at 3.3 V drain-source while on. A saturated pixel turns
its follower off, and the column load would pull the column to 0 V. A clamp in the column load
holds it at 0.47 to 0.48 V, below the lowest column level of a full read. An over-range read clips
out, and an output clamp in the CDS stage then holds out near 0.25 V.

The stress bench reads one pixel over seven rows of 8 us: a reset row, a dark read, a full read, a
dark read, a read at twice the full exposure (the column sits on the clamp and out clips onto the
output clamp), a saturated read (the photodiode driven below 0 V) and a last dark read. Its post
script takes every device of the pixel and the channel from the netlist of the run, with the drawn
core extracted or as a schematic, and measures it from the waveforms of every net.

| figure | definition | limit |
|---|---|---|
| vgate_max_v | highest gate-source or gate-drain voltage that any device holds for 2 ns | at most 3.3 V (stress_gate) |
| vds_on_count | devices above 3.3 V drain-source for 2 ns while their gate-source is more than 0.5 V past zero in their own polarity | 0 (stress_drain_on) |
| vgate_peak_v | the same voltage without the 2 ns hold; each shorter excursion above 3.3 V is listed with its device and width | printed |
| tdn_headroom_min_v | vdda less the OTA's first-stage output tdn, at tdn's highest point | printed, design target at least 0.3 V |
| lag_full_mv, lag_saturated_mv | held output of the dark read after a full or saturated read less that of the first dark read, over the gain of 4 | printed |

The held voltage is the peak of the waveform after a 2 ns running minimum, with the waveform taken
as straight between the simulator's time points. The source of a switch is its lower diffusion for
an NMOS and its higher one for a PMOS at each instant. vgate_max_v is given to 1 mV, because at
reltol = 1e-4 a node near 3.3 V is only known to 0.33 mV. The bench prints the image lag a second
time less the change of the column difference (lag_full_channel_mv, lag_saturated_channel_mv),
which leaves the channel's own share once the pixel's reset lag is taken out.

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| vclk (V) | 3.3 | 3.0 | 3.0 | 3.3 | 3.0 |
| gate voltage held 2 ns (V) | 3.300 | 3.120 | 3.127 | 3.300 | 3.121 |
| device that holds it | phr driver, first NMOS | pixel select | pixel select | phs driver, second NMOS | pixel select |
| gate voltage without the hold (V) | 3.306 | 3.120 | 3.127 | 3.305 | 3.121 |
| devices listed with shorter excursions above 3.3 V | 22 | 0 | 0 | 22 | 0 |
| devices above 3.3 V drain-source for 2 ns while on | 0 | 0 | 0 | 0 | 0 |
| devices above 3.3 V drain-source at all, longest time on (ns) | 16, 1.89 | 0 | 0 | 18, 1.93 | 0 |
| tdn below vdda at its highest (V) | 0.395 | 0.479 | 0.400 | 0.356 | 0.473 |
| image lag after a full read (mV) | 0.135 | 0.454 | 0.105 | 0.044 | 0.188 |
| channel's share of it (mV) | 0.000 | -0.001 | 0.000 | 0.000 | 0.000 |
| image lag after a saturated read (mV) | -0.008 | 0.125 | 0.021 | -0.042 | -0.011 |
| channel's share of it (mV) | 0.000 | 0.000 | 0.000 | 0.001 | 0.000 |
| column clamp level (V) | 0.473 | 0.483 | 0.475 | 0.475 | 0.483 |
| lowest column in the saturated row (V) | 0.411 | 0.412 | 0.400 | 0.424 | 0.406 |
| held output of a clipped read (V) | 0.252 | 0.249 | 0.258 | 0.257 | 0.249 |

The figures come from the stress bench of `signoff run signoff/caycol.toml`, with the core
extracted and the pixel, column load and CDS stage as schematics. The clamp level and the lowest
column come from the bench's run.log, the others from its post script, except the held output of
a clipped read, which is read from the same run's waveforms (stress.raw) at the next stage's
sample of the over-range and saturated rows. Both rows are met at every corner.

An earlier run on the schematic of every block missed both rows: the column was dragged to 0.23
to 0.25 V at the start of the row after a clipped read, S_in's NMOS and the pixel's select device
held 3.35 to 3.39 V, and at ff_cold the column clamp and the OTA's output PMOS were on above 3.3 V
drain-source. Five changes made the rows pass.

- An output clamp in the CDS stage. An NMOS follower, fed from vdda through a vclk-gated NMOS
  pair, with its gate one high-overdrive NMOS drop above vssa, holds a clipped output at 0.25 to
  0.26 V (0.21 to 0.22 V at its lowest, from stress.raw). It draws 0.11 uA at out = 0.5 V and
  85 C (INL bench, clamp_at_floor_na, 106.5 nA at ss_hot and 105.0 nA at ss_hot_bcs, same run),
  under 0.3% of the second stage's 38.5 uA, and 41 nA at tt.
- The column clamp level raised from 0.43 V to 0.47 to 0.48 V (table).
- Stronger clock drivers, which hold their outputs at the rail within 2 ns of an edge, so their
  edge tails no longer count as held gate stress.
- phr and phs close at 7.85 us, after rs falls at 7.8 us. When S_rst closes after a clipped read
  it shares the island's charge with out and drags Cs's bottom plate and, through S_in, the column
  down to 0.30 to 0.32 V (stress.raw, 39.86 us), while no select gate is high. S_in's NMOS then
  peaks at 3.26 to 3.27 V gate-source without the hold (ff_cold and tt).
- A 0.5 us rst pulse. Image lag after a full or saturated read falls from 4.4 to 7.3 mV in the
  earlier run to under 0.2 mV at every corner but ss_hot, where the lag after a full read is
  0.45 mV. The channel's own share is 0.001 mV or less; the rest is the pixel's reset lag.

Margin is thin in four places.

- At vclk = 3.3 V (tt and ff_cold) stress_gate reads 3.300 V, on the limit. The clock drivers and
  the trim inverters hold vclk from gate to source or drain by design, so vclk must not exceed
  3.3 V. Their edges are listed and not judged: the drivers' second stages overshoot vclk by up to
  6.4 mV for about 1 ns at each edge, and trim inverter and bit_b devices sit within 0.5 mV of
  3.3 V for up to 1.99 ns. At vclk = 3.0 V the worst is the pixel's select device at 3.12 to
  3.13 V, with 3.6 V on rs and the column on the clamp.
- The drivers' power-up leakers (0.3/10 um, gates on vbn) are above 3.3 V drain-source while on
  for up to 1.93 ns at ff_cold (phr_t's leaker, 3.317 V peak) and 1.89 ns at tt, within 0.1 ns of
  the 2 ns that counts. The drivers' own devices are above 3.3 V drain-source while on for under
  0.5 ns.
- The column clamp device reaches 3.297 V drain-source at ff_cold, 3 mV under the rating, while
  the column sits at 0.30 V after S_rst closes on a clipped output.
- tdn comes within 0.356 V of vdda at ff_cold, against the 0.3 V design target.

The highest voltages of each device group over the run at ff_cold (3.6 V, vclk 3.3 V, vrow 3.6 V),
without the hold, are:

| device group | gate-source (V) | gate-drain (V) | drain-source (V) |
|---|---|---|---|
| pixel reset | 2.300 | 2.327 | 2.675 |
| pixel follower | 1.515 | 2.675 | 2.044 |
| pixel select | 3.128 | 3.128 | 1.140 |
| column load and clamp | 1.193 | 2.461 | 3.297 |
| S_in | 3.256 | 2.997 | 0.765 |
| S_rst and its dummy | 3.022 | 3.077 | 2.439 |
| CDS clock drivers and leakers | 3.305 | 3.305 | 3.319 |
| output clamp | 2.188 | 2.167 | 2.781 |
| OTA | 1.479 | 2.967 | 3.377 |
| trim inverters | 3.301 | 3.301 | 3.301 |
| trim DAC, with the bit_b gate caps | 3.301 | 3.301 | 2.647 |

The OTA's 3.377 V drain-source is its output PMOS while out sits on the output clamp and the
device is off (0 ns on). Lifetime is not simulated.

## Power-up

No supply order is required. The power-up bench runs three channels in one transient: one whose
vdda ramps first and vclk 20 us later, one with the opposite order, and one on steady rails. Each
ramp takes 10 us. vpix, vref, the row lines and ibias follow vdda in proportion, and the clocks and
the trim pins follow vclk. The pixel is dark and the trim code is 16. The first row to start after
both rails are up starts at 32 us, and the second (40 to 48 us) is the first whose pixel was reset
with both rails up.

| figure | definition | limit |
|---|---|---|
| forward_max_mv | largest forward bias over the run of any junction: every MOS drain and source to its bulk or well, every n-well to the substrate, and the photodiode | at most 300 mV (powerup_forward) |
| second_row_error_mv | held output of the second row against the channel on steady rails, over the gain of 4, worse of the two orders | at most 1 mV (powerup_second_row) |

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| largest forward bias (mV) | 249.8 | 214.1 | 296.1 | 244.5 | 213.7 |
| time of it, vdda first (us) | 5.74 | 5.91 | 9.67 | 5.38 | 5.75 |
| largest forward bias with vclk first (mV) | 165.0 | 132.3 | 139.3 | 177.8 | 132.3 |
| largest forward bias on steady rails (mV) | 24.5 | 32.3 | 35.0 | 19.2 | 32.7 |
| second-row error, vdda first (mV) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| channel's share of it, vdda first (mV) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| second-row error, vclk first (mV) | 0.029 | 0.375 | 0.038 | -0.028 | 0.090 |
| channel's share of it, vclk first (mV) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

The figures come from the power-up bench of `signoff run signoff/caycol.toml`, with the core
extracted and the pixel, column load and CDS stage as schematics. Both rows are met at every
corner.

- The largest forward bias is at every corner in the vdda-first order, on the PMOS of trim bit 4's
  inverter (xinv_p of xsteer4 in the extracted core), from its bit_b diffusion to its vclk n-well,
  while vdda ramps and vclk is still at 0 V. ss_cold reads 296.1 mV there against the 300 mV
  limit, so the margin at that junction is 4 mV. In the vclk-first order the worst junction is the
  drain of the output clamp's PMOS bias source (xoc_psrc, node oc_top) into its vdda well at the
  end of the vclk ramp, at 132 to 178 mV.
- The second-row error of the vclk-first order is the pixel's reset lag. The reset before the
  second row starts from a photodiode near 1.54 V (tt and ss_hot, from the run's powerup.raw),
  left there by the reset made while vdda was still ramping, and the 3T pixel carries part of that
  step into the next read, most at ss_hot (0.375 mV). The channel's own share rounds to 0.000 mV
  in both orders.

An earlier run on the schematic of every block missed both rows, with 422 to 606 mV of forward
bias and 6.1 to 7.3 mV of second-row error with vclk first. These changes made the rows pass:

- The wells of S_rst and its dummy sit on vdda, which is never below the island or out.
- Three NMOS leakers (0.3/10 um, gates on vbn, which comes up with vdda) sink about 0.1 uA from
  the drivers of the S_rst, dummy and S_in PMOS gates (phr_b, phr_t and phs_b), so that the vdda
  wells cannot lift those gates over the drivers' vclk wells while vclk is down.
- vbt, the gate of the trim DAC's cascodes, carries a 0.15 pF cap_cmim to vssa, and each trim
  bit_b node a 2/2 um NMOS gate capacitance, against the wiring and gate couplings that lifted
  them in the extracted core.
- The output clamp's feed is switched by vclk, so the clamp cannot back-feed an unpowered vclk.

## Known limits

- vrow puts 3.6 V from gate to bulk on the pixel's reset and select devices at every supply.
- With vclk at 3.3 V (tt, ff_cold) the clock drivers' gates sit at exactly 3.3 V, the kit's
  rating, and the stress row reads 3.300 V there. The power-up forward bias at ss_cold is 296 mV
  against 300 mV.
- A shutter reset with rs low moves the dark level by -61.7 mV at the column (shutter bench, tt,
  extracted core), so exposure control is not supported yet.
- Ripple on vpix passes to the column almost whole (vpix ripple bench).
- The CDS stage, pixel and column load are not drawn. A drawn CDS stage adds strays to the island,
  each fF to a clock moving the dark level by 3 to 4 mV at the column, which the trim spans of at
  least 18.7 mV must absorb.
- The OTA's ground rejection is not set by its tail. An ideal tail raises CMRR by 12 to 27 dB but
  lowers ground rejection by about 12 dB, because a ground signal also moves the supply path
  (signoff/pending, ota_cmrr_source).
- The model holds the S_rst step constant. With the column at its full-read level during phr the
  step differs by 0.25 mV at the output (0.06 mV at the column) at tt (model bench, schematic of
  every block), which the model leaves out.
- Lifetime is not simulated.
