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
| function_tt, function | output swing, dark to full 0.5 V read | 1.96 to 2.04 V | 1.985 V | ff_cold | extracted core | read |
| gain | CDS gain | 3.92 to 4.08 | 3.971 | ss_hot_bcs | extracted core | read |
| settle | settling to 2 mV of a 2 V step into 2 pF | at most 1.5 us | 0.89 us | ss_hot | extracted core | read |
| power | power per column | at most 320 uW at tt | 288 uW (315 uW at ff_cold) | tt | extracted core | read |
| ripple | rejection of 20 mV at 100 kHz on vdda | at least 24 dB | 27.3 dB | ff_cold | extracted core | ripple |
| ripple_stretch | the same, stretch | at least 32 dB | 27.3 dB, missed | ff_cold | extracted core | ripple |
| inl | INL, share of the 0.5 V swing | at most 0.2% | 0.0014% | ss_hot_bcs | extracted core | inl |
| noise | read noise at the column (estimate) | at most 300 uV rms | 282 uV | ss_hot_bcs | extracted core | noise |
| trim_range_low | trim span below zero offset | at least 15 mV | 21.6 mV | ff_cold | extracted core | trim |
| trim_range_high | trim span above zero offset | at least 15 mV | 19.0 mV | ff_cold | extracted core | trim |
| offset_trimmed | dark offset after the production trim, worst of 20 samples | at most 1.5 mV | 0.66 mV | tt | extracted core, mismatch | offset |
| offset_sigma_stretch | dark offset before trim, sigma of 20 samples | at most 4 mV | 0.84 mV | tt | extracted core, mismatch | offset |
| stability_amplify | phase margin, amplify phase | at least 60 deg | 87.2 deg | ff_cold | extracted core | stab |
| stability_reset | phase margin, reset phase | at least 45 deg | 52.1 deg | ss_hot_bcs | extracted core | stab |
| core_stability | phase margin of the core in unity gain, 2 pF | at least 45 deg | 56.6 deg | ss_hot_bcs | extracted core | core_stab |
| model_dark | model against transistors, dark read, at the column | at most 2 mV | 0.12 mV | ff_cold | model and extracted core | model |
| model_full | model against transistors, full read, at the column | at most 2 mV | 0.20 mV | ff_cold | model and extracted core | model |
| logic_bench | failed checks of the trim bench on the model | 0 | 0 | once | model and RTL, Icarus | logic |
| logic_reset | trim_engine outputs unknown after reset | 0 | 0 | once | RTL, Icarus | logic |
| flow_slack_slow | worst setup or hold slack, slow library, 5% derate | at least 0 ns | 0.307 ns (hold) | slow | routed trim_engine | flow |
| flow_slack_fast | worst setup or hold slack, fast library, 5% derate | at least 0 ns | 0.100 ns (hold) | fast | routed trim_engine | flow |
| flow_violations | routing and antenna violations | 0 | 0 | | routed trim_engine | flow |

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are silent
in transient, so the bench adds .noise of three static switch configurations to the computed kTC
of every sampling event (doc/design_notes.md, Read noise hand check). The stretch ripple row of
32 dB is missed at every corner. Settling, noise and stability targets of our own (285 uV of
noise, 50 deg of reset-phase margin, 18 mV of trim span) are met with the margins above.

The drawn core covers 9083 um2 with 771 fF of extracted wiring capacitance
(signoff's core.area_um2 and core.wiring_fF from `signoff run signoff/core.toml`). It passes the
kit's DRC and LVS there. Two rules that the kit's decks leave to us are measured by
scripts/layout_rules.py (`make rules`): every N+ area outside a well lies within 11.7 um of a
substrate tie against 20 um (LU.b), and the tightest space beside a wide line is 0.200 um above
its rule on Metal1, with no violation on any layer.

Items that are not met stand in signoff/pending, which CI prints.

Each `signoff run` also plants six faults in copies of the project, and each must fail its
check:

| fault | slip | caught by |
|---|---|---|
| srst_width | S_rst PMOS at a tenth of its width | stability_reset (stab bench) |
| dummy_phase | S_rst dummy gated by the wrong phase; the model's fitted S_rst step moves from -10.0 to -39.2 mV at tt | trim_range_high (trim bench) |
| trim_clamp | trim_engine clamps an out-of-range code and passes the part | logic_bench (logic bench) |
| array_gate_column | a gate column of the DAC unit array left out | LVS of the core |
| array_tie_rail | the substrate tie rail under the unit array left out | LU.b (`make rules`) |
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
| cds_stage | circuits/cds_stage.spice | col inn out phr phs vclk vdda vssa |
| ota | circuits/ota.spice | inp inn out tdp tdn ibias vbn vbc vdda vssa |
| trim_dac | circuits/trim_dac.spice | trim4 trim3 trim2 trim1 trim0 vbn vbc tdp tdn vclk vdda vssa |
| core | circuits/core.spice, layout/core.tcl | inp inn out trim4 trim3 trim2 trim1 trim0 ibias vbn vbc vclk vdda vssa |
| caycol (top) | circuits/caycol.spice | col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda vssa |

The OTA and the trim DAC form the core, the one drawn block. layout/core.tcl places the kit's
device generators in Magic (a cross-quad input pair with dummies, an interdigitated mirror, the DAC
units in a common-centroid array with dummies, Cc and the nulling resistor) and wires them by
explicit paths. The channel runs the extracted core in every bench. The OTA's sizing steps are in
doc/ota_design.md, the pins, timing and corner figures in doc/datasheet.md.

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
| flow run time (3 threads) | 397 s |

The figures come from the flow bench (`python3 scripts/flow_bench.py`, the kit's ORFS flow for
ihp-sg13g2 with its slow and fast libraries, flow/trim_engine/, one run of this landing). The
clock is slow because the engine runs once a column during production trim. Both corners end on
hold, which the flow repairs to 0.1 ns. The channel's drawn core covers 9083 um2 beside it, and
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

More targets run benches that no row judges, outside CI:

| target | what it runs |
|---|---|
| `make stress` | dark, full, saturated and dark reads at ff_cold, with the highest gate-source, gate-drain and drain-source voltage of each device group |
| `make vpix-ripple` | a full read with 20 mV at 100 kHz on vpix, stated in the datasheet |
| `make ota` | the OTA bench at every corner on the schematic: Gm, open-loop gain, CMRR, ground and supply rejection, with ideal-tail and ideal-feed copies |
| `make crossings` | read, stab, trim and noise at six crossings of the ranges that the lock leaves out (doc/crossings.md); `make -j4 crossings` runs four at once |
| `make shutter` | the dark-level shift of a frame reset with rs low, stated in the datasheet |
| `make light` | a full read with the light left on, which shows the reset-sample ramp |
| `make rules` | the LU.b and wide-metal scripts on the drawn core |
| `make model` | the model bench at every corner, with each corner's fitted parameters in build/model/ (`make -j5 model` runs them at once) |
| `make flow` | trim_engine through the ORFS flow, with the flow bench's slack, violations and size |
| `make trim-yield` | the production trim on the model over 1000 parts a corner at the raw sigma and three times it, from the model runs and an offset run |
| `make plots` | the runs behind the datasheet's curves, then doc/read_tt.png, loop_gain.png, noise_spectrum.png, offset_trim.png and trim_transfer.png (needs matplotlib) |
| `make layout-png` | doc/core_layout.png from the drawn core |

## CPU time

Wall seconds of each single-threaded ngspice run on the extracted core, with six runs at once on
the 8 cores of this machine (kit loading and extraction included), from the runs of the table
above.

| bench | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| read | 127 | 107 | 116 | 132 | 107 |
| ripple | 142 | 139 | 143 | 154 | 130 |
| inl | 250 | 270 | 231 | 135 | 229 |
| noise | 24 | 20 | 21 | 19 | 13 |
| stab | 19 | 15 | 16 | 11 | 15 |
| trim | 64 | 54 | 64 | 70 | 62 |
| core_stab (signoff/core.toml) | 3 | 3 | 3 | 3 | 3 |
| model | 142 | 199 | 202 | 193 | 187 |

That is about 65 minutes of single-thread time for the channel's rows at the five corners. The
model rows were timed from their run folders, from the first file written to the last, five runs
at once. The logic bench takes 3 seconds, and the flow bench 397 to 423 seconds on 3 threads. The
offset bench runs at tt only, one run for each of its 20 samples, and took 1539 CPU seconds (555
seconds of wall time on 3 cores). The whole of .ci/run (`make test`) took 1183 seconds of wall
time on a clean clone with the 8 cores of this machine, the flow bench 423 seconds of it.

## Repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| layout/ | the Magic script of the drawn core and the GDS finishing step |
| benches/ | plain ngspice decks, the row timing (row.spice), the photodiode bench model and the crossing corners |
| scripts/ | the command benches (offset, model, logic, flow), the measurement code of the post scripts, the trim yield record, the layout rule scripts and the plot scripts |
| model/ | the channel's real-number model and the player of a transistor run into it |
| rtl/, tb/ | the trim procedure (trim_engine), its production sequence and the benches on the model |
| flow/ | the ORFS configuration, SDC and hooks of trim_engine |
| tests/ | unit tests of the measurement and rule code, the Icarus tests of the trim procedure, their inputs and planted faults |
| signoff/ | the locked limits, the configurations of the channel and the core, and the pending list |
| doc/ | design review, design notes, OTA design, crossings, datasheet |
