# caycol

caycol is a trimmed column readout channel for CMOS image sensors on IHP SG13G2. A 3T pixel drives
the column line, a cascoded sink loads it, and a switched-capacitor CDS stage with a two-stage OTA
turns the reset-minus-signal difference into an output with a gain of 4, so a 0.5 V pixel swing
becomes 2 V. A 5-bit current DAC steered into the OTA's mirror trims the dark level. Every device
is sg13_hv, for an analog supply of 3.0 to 3.6 V.

## Results

Each row of the specification with its worst figure over the five corners of the lock (tt,
ss_hot, ss_cold, ff_cold, ss_hot_bcs), from `signoff sim signoff/caycol.toml BENCH --corner C`
(core rows: signoff/core.toml). Analog figures come from the channel with the OTA and trim DAC
drawn and extracted and the pixel, column load and CDS stage as schematics. doc/datasheet.md holds
every corner.

| row | figure | limit | worst | at | source | bench |
|---|---|---|---|---|---|---|
| function_tt, function | output swing, dark to full 0.5 V read | 1.96 to 2.04 V | 1.998 V | ss_hot_bcs | extracted core | read |
| gain | CDS gain | 3.92 to 4.08 | 3.999 | ss_hot_bcs | extracted core | read |
| settle | settling to 2 mV of a 2 V step into 2 pF, timed from the rst rise | at most 1.5 us | 1.13 us | ss_hot | extracted core | read |
| power | power per column | at most 320 uW at tt | 299.6 uW | tt | extracted core | read |
| ripple | rejection of 20 mV at 100 kHz on vdda | at least 24 dB | 34.2 dB | ss_hot_bcs | extracted core | ripple |
| ripple_stretch | the same, stretch | at least 32 dB | 34.2 dB | ss_hot_bcs | extracted core | ripple |
| inl | INL, share of the 0.5 V swing | at most 0.2% | 0.0008% | ss_hot_bcs | extracted core | inl |
| noise | read noise at the column (estimate) | at most 300 uV rms | 282 uV | ss_hot_bcs | extracted core | noise |
| trim_range_low | trim span below zero offset | at least 15 mV | 19.8 mV | ff_cold | extracted core | trim |
| trim_range_high | trim span above zero offset | at least 15 mV | 18.8 mV | ff_cold | extracted core | trim |
| offset_trimmed | dark offset after the production trim, worst of 20 samples | at most 1.5 mV | 0.64 mV | tt | extracted core, mismatch | offset |
| offset_sigma_stretch | dark offset before trim, sigma of 20 samples | at most 4 mV | 0.70 mV | tt | extracted core, mismatch | offset |
| stability_amplify | phase margin, amplify phase | at least 60 deg | 86.5 deg | ff_cold | extracted core | stab |
| stability_reset | phase margin, reset phase | at least 45 deg | 52.1 deg | ss_hot_bcs | extracted core | stab |
| core_stability | phase margin of the core in unity gain, 2 pF | at least 45 deg | 56.5 deg | ss_hot_bcs | extracted core | core_stab |
| model_dark | model against transistors, dark read, at the column | at most 2 mV | 0.08 mV | ff_cold | model and extracted core | model |
| model_full | model against transistors, full read, at the column | at most 2 mV | 0.18 mV | ff_cold | model and extracted core | model |
| logic_bench | failed checks of the trim bench on the model, and of the reset test | 0 | 0 | once | model and RTL, Icarus | logic |
| logic_reset | trim_engine outputs unknown at any clock edge from reset on | 0 | 0 | once | RTL, Icarus | logic |
| flow_slack_slow | worst setup or hold slack, slow library, 5% derate | at least 0 ns | 0.307 ns (hold) | slow | routed trim_engine | flow |
| flow_slack_fast | worst setup or hold slack, fast library, 5% derate | at least 0 ns | 0.100 ns (hold) | fast | routed trim_engine | flow |
| flow_violations | routing and antenna violations | 0 | 0 | | routed trim_engine | flow |

The project's configuration adds rows of its own, each at every corner:

| row | figure | limit | worst | at | source | bench |
|---|---|---|---|---|---|---|
| stress_gate | highest gate-source or gate-drain voltage held 2 ns, over dark, full, twice over-range and saturated reads | at most 3.3 V | 3.300 V | tt, ff_cold | extracted core | stress |
| stress_drain_on | devices above 3.3 V drain-source for 2 ns while on | 0 | 0 | | extracted core | stress |
| powerup_forward | largest junction forward bias, either supply order | at most 300 mV | 296 mV | ss_cold | extracted core | powerup |
| powerup_second_row | second row after power-up against steady rails, at the column | at most 1 mV | 0.38 mV | ss_hot | extracted core | powerup |
| ota_cmrr | CMRR of the core at 100 Hz | at least 70 dB | 99.7 dB | ss_hot | extracted core | ota |
| ota_pair_drains | difference of the pair's drain voltages | at most 10 mV | 0.19 mV | ff_cold | schematic copy | ota |
| ota_tail_cmrr | rise of CMRR with an ideal tail | at least 6 dB | 12.2 dB | ss_cold | schematic copies | ota |
| ota_tail_ground | rise of ground rejection with an ideal tail | at least 6 dB | -12.4 dB, missed | ss_hot_bcs | schematic copies | ota |
| ota_feed_shift | move of CMRR or ground rejection with an ideal feed | at most 3 dB | 0.18 dB | ss_hot | schematic copies | ota |
| ota_matched_shift | move of CMRR or ground rejection with matched halves | at most 3 dB | 9.3 dB, missed | ss_hot | schematic copies | ota |
| model_heldout | model against transistors at reads the fit never saw, at the column | at most 2 mV | 0.13 mV | ff_cold | model and extracted core | model |
| model_srst_step | share k of the S_rst charge that the fitted step puts on the island | 0.25 to 0.55 | 0.422 to 0.429 | | model fit, extracted core | model_fit |

Every figure above comes from one `signoff run signoff/caycol.toml` of this design (the core
rows from `signoff run signoff/core.toml`). Both OTA rows that are missed stand in
signoff/pending: ground rejection is not set by the tail, and the matched-halves copy moves the
rejections by up to 9.3 dB at the hot corners (doc/design_notes.md, Common-mode and ground
rejection against the tail). The stress_gate figure is given to 1 mV, because a node near 3.3 V is
known to 0.33 mV at reltol = 1e-4, and with vclk at 3.3 V the clock drivers' gates sit at exactly
3.300 V. The power-up forward bias at ss_cold has 4 mV of margin.

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are silent
in transient, so the bench adds .noise of three static switch configurations to the computed kTC
of every sampling event (doc/design_notes.md, Read noise hand check). The stretch ripple row of
32 dB is now met at every corner: with the pair's halves balanced, the OTA's own supply rejection
at 100 kHz rose and the worst corner reads 34.2 dB. The design targets of our own (285 uV of
noise, 50 deg of reset-phase margin, 18 mV of trim span, 300 uW at tt) are met with the margins
above.

The drawn core covers 12885 um2 with 871 fF of extracted wiring capacitance
(signoff's core.area_um2 and core.wiring_fF from `signoff run signoff/core.toml`). It passes the
kit's DRC and LVS there. Two rules that the kit's decks leave to us are measured by
scripts/layout_rules.py (`make rules`): every N+ area outside a well lies within 12.3 um of a
substrate tie against 20 um (LU.b), and the tightest space beside a wide line is 0.200 um above
its rule on Metal1, with no violation on any layer. The core grew from 9083 um2 because Cc now
sits above it, clear of the unit array.

Items that are not met stand in signoff/pending, which CI prints.

Each `signoff run` also plants six faults in copies of the project, and each must fail its
check (the dummy fault twice, once for each row that it must fail):

| fault | slip | caught by |
|---|---|---|
| srst_width | S_rst PMOS at a tenth of its width | stability_reset (stab bench) |
| dummy_phase | S_rst dummy gated by the wrong phase; the fitted share k of the S_rst charge on the island moves from 0.42 to 1.12 and the S_rst step from -4.25 to -80.2 mV at tt (model_fit bench, schematic) | model_srst_step (model_fit bench) and trim_range_high (trim bench) |
| trim_clamp | trim_engine clamps an out-of-range code and passes the part | logic_bench (logic bench) |
| array_gate_column | a gate column of the DAC unit array left out | LVS of the core |
| array_tie_rail | the substrate tie rail under the unit array left out, about 25 um from a tie | LU.b (`make rules`) |
| wide_out_track | out drawn 0.45 um wide on its 0.6 um pitch | wide-metal spacing (`make rules`) |

## Circuit

```
 vpix  rs, rst                                   vref
  |      |                                         |
 [pixel3t]--col--+--S_in--+--Cs (4 x 250 fF)--+--inn--[ota]--+--out--> 2 pF
  pd: bench      |                             |   +---Cf----+
  photodiode [col_load]                        +----S_rst----+
                                                   tdp, tdn ^
                  phr, phs --> clock drivers    [trim_dac] <-- trim[4:0]
```

With the OTA reset in unity gain through S_rst, the held output is
`out = vref + Vos - (Cs/Cf)(Vrst - Vsig) + q_rst/Cf`, falling from 2.5 V at dark to 0.5 V at full
swing.

| block | file | ports |
|---|---|---|
| pixel3t | circuits/pixel3t.spice | rs rst pd col vpix vssa |
| col_load | circuits/col_load.spice | col vbn vbc vdda vssa |
| cds_stage | circuits/cds_stage.spice | col inn out phr phs vbn vclk vdda vssa |
| ota | circuits/ota.spice | inp inn out tdp tdn ibias vbn vbc vdda vssa |
| trim_dac | circuits/trim_dac.spice | trim4 trim3 trim2 trim1 trim0 vbn vbc tdp tdn vclk vdda vssa |
| core | circuits/core.spice, layout/core.tcl | inp inn out trim4 trim3 trim2 trim1 trim0 ibias vbn vbc vclk vdda vssa |
| caycol (top) | circuits/caycol.spice | col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda vssa |

The OTA's NMOS pair is degenerated by triode NMOS and loaded by a PMOS mirror, with NMOS cascodes
on the pair's drains whose gates follow the tail, so both halves of the pair see equal drain
voltages. The tail has no cascode, so its output resistance sets the common-mode rejection. A
PMOS clamp bounds the first-stage output tdn about 0.4 V below vdda in overload. The trim DAC's
binary groups of 250 nA units are steered on the low side, by NMOS switches into two sum nodes
that NMOS cascodes carry up to tdp and tdn. One unit always feeds tdp, so code k puts 32 - k units
on tdp and k on tdn. The CDS stage holds, beside the switches and capacitors, an output clamp that
keeps out near 0.25 V in overload and power-up leakers on its clock drivers. Every device stays
within the kit's 3.3 V gate rating in every read and either power-up order (stress and power-up
rows).

The OTA and the trim DAC form the core, the one drawn block. layout/core.tcl places the kit's
device generators in Magic (a cross-quad input pair with dummies, its triode degeneration drawn
A B B A between dummies, an interdigitated mirror, the DAC units in a common-centroid array with
dummies, Cc clear of every device, the nulling resistor) and wires them by explicit paths. The
channel runs the extracted core in every bench. The OTA's sizing procedure and its steps are in
doc/ota_design.md (scripts/ota_sizing.py), the pins, timing and corner figures in
doc/datasheet.md.

![drawn core](doc/core_layout.png)

## Model and trim logic

model/caycol_model.sv is a timed real-number model of the channel in SystemVerilog. Its gain,
offset at each code, both switch steps, slew rate and settling time constant are fitted at each
corner by the model bench from block runs of the column load, CDS stage and extracted core, and
the same bench compares the model with the whole channel on transistors (table above,
doc/datasheet.md). Records too long for CI run on it: `make trim-yield` trims 1000 parts at each
corner's fit, at the measured raw sigma and at three times it.

The trim procedure reads the dark output at codes 8, 16 and 24, fits a line and sets the nearest
code, or rejects the part. rtl/trim_engine.sv holds it as a synthesisable state machine with a
serial divider, and tb/trim_tester.sv holds the production sequence around it, which runs on the
transistors in the offset bench and on the model in the logic bench. One engine serves a whole
sensor in turn.

| trim_engine | figure |
|---|---|
| clock period | 20 ns |
| cells after synthesis / after routing, fillers excluded | 1203 / 1363, 129 of them flip-flops |
| core area, utilisation | 39,249 um2 of core (16,060 um2 of cells after synthesis), 45.6% |
| flow run time (3 threads) | 247 s |

The figures come from the flow bench (`python3 scripts/flow_bench.py`, the kit's ORFS flow for
ihp-sg13g2 with its slow and fast libraries, flow/trim_engine/, within one `signoff run signoff/caycol.toml` of this design). The
clock is slow because the engine runs once a column during production trim. Both corners end on
hold, which the flow repairs to 0.1 ns. The channel's drawn core covers 12885 um2 beside it, and
one engine serves every column of a sensor.

## Commands

    make read     # a dark and a full read at typical, with every figure of the read bench
    make layout   # the drawn core into build/layout (GDS, and the schematic that LVS compares)
    make test     # CI's checks: unit tests, logic tests, layout rules, both signoff runs, then the open items

`make test` needs `signoff`, the project's sign-off tool, on the PATH, together with ngspice,
Magic, KLayout's Python module, Icarus Verilog, yosys and the ihp-sg13g2 kit under PDK_ROOT. The
last line that signoff prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, which `make test` prints after the
verdicts.

More targets run benches outside CI, one run a corner, for the datasheet and the design notes:

| target | what it runs |
|---|---|
| `make stress` | the ratings, tdn headroom and image lag over dark, full, twice over-range and saturated reads at every corner (`make -j5 stress`) |
| `make powerup` | both supply orders against steady rails: junction forward bias and the second row's dark level at every corner |
| `make vpix-ripple` | a full read with 20 mV at 100 kHz on vpix, stated in the datasheet |
| `make ota` | the OTA bench at every corner on the extracted core: Gm, open-loop gain, CMRR, ground and supply rejection, with ideal-tail, ideal-feed and matched-halves schematic copies |
| `make crossings` | read, stab, trim, noise and stress at seven crossings of the ranges that the lock leaves out (doc/crossings.md); `make -j4 crossings` runs four at once |
| `make shutter` | the dark-level shift of a frame reset with rs low, stated in the datasheet |
| `make light` | a full read with the light left on, which shows the reset-sample ramp |
| `make rules` | the LU.b and wide-metal scripts on the drawn core |
| `make model` | the model bench at every corner, with each corner's fitted parameters in build/model/ (`make -j5 model` runs them at once) |
| `make flow` | trim_engine through the ORFS flow, with the flow bench's slack, violations and size |
| `make trim-yield` | the production trim on the model over 1000 parts a corner at the raw sigma and three times it, from the model runs and an offset run |
| `make plots` | the runs behind the datasheet's curves, then doc/read_tt.png, loop_gain.png, noise_spectrum.png, offset_trim.png and trim_transfer.png (needs matplotlib) |
| `make layout-png` | doc/core_layout.png from the drawn core |
| `python3 scripts/ota_sizing.py` | the OTA's sizing procedure step by step, from the device parameters that benches/device_params.spice measures |

## CPU time

Wall seconds of each single-threaded run on the extracted core, from the first file in its run
folder to the last, in one `signoff run signoff/caycol.toml` with eight runs at once on the 8
cores of this machine (kit loading and extraction included).

| bench | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| read | 59 | 55 | 61 | 58 | 54 |
| ripple | 65 | 61 | 66 | 67 | 63 |
| inl | 117 | 113 | 124 | 62 | 114 |
| noise | 12 | 10 | 11 | 13 | 10 |
| stab | 10 | 8 | 8 | 11 | 8 |
| trim | 31 | 30 | 32 | 32 | 33 |
| ota | 68 | 54 | 102 | 53 | 50 |
| stress | 43 | 42 | 43 | 43 | 45 |
| powerup | 101 | 90 | 107 | 103 | 92 |
| model | 143 | 135 | 143 | 149 | 134 |
| model_fit | 21 | 20 | 21 | 21 | 22 |

That is about 54 minutes of single-thread time for the channel's rows at the five corners. The
offset bench runs at tt only, one run for each of its 20 samples, 837 seconds in all. The flow
bench took 247 seconds on 3 threads. The whole `signoff run signoff/caycol.toml`, faults included,
took 697 seconds of wall time. The whole of .ci/run (`make test`) took 787 seconds of wall time on a
clean clone of this design with an empty HOME, on the 8 cores of this machine.

## Repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| layout/ | the Magic script of the drawn core and the GDS finishing step |
| benches/ | plain ngspice decks, the row timing (row.spice), the photodiode bench model and the crossing corners |
| scripts/ | the command benches (offset, model, logic, flow), the measurement code of the post scripts (stress and power-up among them), the OTA's sizing procedure, the generator of the OTA bench's copies, the trim yield record, the layout rule scripts and the plot scripts |
| model/ | the channel's real-number model and the player of a transistor run into it |
| rtl/, tb/ | the trim procedure (trim_engine), its production sequence and the benches on the model |
| flow/ | the ORFS configuration, SDC and hooks of trim_engine |
| tests/ | unit tests of the measurement and rule code, the Icarus tests of the trim procedure, their inputs and planted faults |
| signoff/ | the locked limits (those of the CDS stage and column load for their later drawings too), the configurations of the channel and the core, and the pending list |
| doc/ | design review, design notes, OTA design, crossings, datasheet |
