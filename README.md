# caycol

caycol is a trimmed column readout channel for CMOS image sensors on IHP SG13G2. A 3T pixel drives
the column line, a cascoded sink loads it, and a switched-capacitor CDS stage with a two-stage OTA
turns the reset-minus-signal difference into an output with a gain of 4, so a 0.5 V pixel swing
becomes 2 V. A 5-bit current DAC steered into the OTA's mirror trims the dark level. Every device
is sg13_hv, for an analog supply of 3.0 to 3.6 V.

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

## Results

Every figure below comes from the channel with the core drawn and extracted and the pixel, column
load and CDS stage as schematics, made by `signoff sim signoff/caycol.toml BENCH --corner C` for
each of the five corners of the lock (tt, ss_hot, ss_cold, ff_cold, ss_hot_bcs). The worst corner is
given; doc/datasheet.md holds every corner. The offset figures come from the 20 fixed-seed
mismatch samples of the offset bench at tt.

| figure | limit | design target | worst | at | bench | source |
|---|---|---|---|---|---|---|
| output swing, dark to full 0.5 V read | 1.96 to 2.04 V | | 1.985 V | ss_hot_bcs | read | extracted core |
| CDS gain | 3.92 to 4.08 | | 3.971 | ss_hot_bcs | read | extracted core |
| settling to 2 mV of a 2 V step into 2 pF | at most 1.5 us | | 0.89 us | ss_hot | read | extracted core |
| power per column (tt row) | at most 320 uW | | 288 uW at tt, 315 uW at ff_cold | | read | extracted core |
| ripple rejection, 20 mV at 100 kHz on vdda | at least 24 dB (32 stretch) | 27 dB | 27.3 dB | ff_cold | ripple | extracted core |
| INL, share of the 0.5 V swing | at most 0.2% | | 0.0014% | ss_hot_bcs | inl | extracted core |
| read noise, column-referred (estimate) | at most 300 uV rms | 285 uV | 282 uV | ss_hot_bcs | noise | extracted core |
| trim span below zero offset | at least 15 mV | 18 mV | 21.6 mV | ff_cold | trim | extracted core |
| trim span above zero offset | at least 15 mV | 18 mV | 19.0 mV | ff_cold | trim | extracted core |
| dark offset after trim, worst of 20 samples | at most 1.5 mV | | 0.66 mV | tt | offset | extracted core, mismatch samples |
| dark offset before trim, sigma of 20 samples | at most 4 mV (stretch) | | 0.84 mV | tt | offset | extracted core, mismatch samples |
| phase margin, amplify phase | at least 60 deg | | 87.2 deg | ff_cold | stab | extracted core |
| phase margin, reset phase | at least 45 deg | 50 deg | 52.1 deg | ss_hot_bcs | stab | extracted core |
| phase margin of the core in unity gain, 2 pF | at least 45 deg | | 56.6 deg | ss_hot_bcs | core_stab (signoff/core.toml) | extracted core |
| model against transistors, dark and full | at most 2 mV | | not built | | model | not built |
| logic bench failures, unknowns after reset | 0 | | not built | | logic | not built |
| trim_engine slack at slow and fast corners, violations | at least 0 ns, 0 | | not built | | flow | not built |

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are silent
in transient, so the bench adds .noise of three static switch configurations to the computed kTC
of every sampling event (doc/design_notes.md, Read noise hand check). The stretch ripple row of
32 dB is missed at every corner.

The drawn core covers 9083 um2 with 771 fF of extracted wiring capacitance
(signoff's core.area_um2 and core.wiring_fF from `signoff run signoff/core.toml`). It passes the
kit's DRC and LVS there. Two rules that the kit's decks leave to us are measured by
scripts/layout_rules.py (`make rules`): every N+ area outside a well lies within 11.7 um of a
substrate tie against 20 um (LU.b), and the tightest space beside a wide line is 0.200 um above
its rule on Metal1, with no violation on any layer.

Items that are not met or not built yet stand in signoff/pending, which CI prints.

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
| `make plots` | the read bench, then doc/read_tt.png from its waveforms (needs matplotlib) |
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

That is about 50 minutes of single-thread time for the channel's rows at the five corners. The
offset bench runs at tt only, one run for each of its 20 samples, and took 1539 CPU seconds (555
seconds of wall time on 3 cores). The whole of .ci/run (`make test`) took 538 seconds of wall time on a clean
clone with the 8 cores of this machine.

## Repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| layout/ | the Magic script of the drawn core and the GDS finishing step |
| benches/ | plain ngspice decks, the row timing (row.spice), the photodiode bench model and the crossing corners |
| scripts/ | the offset command bench, the measurement code of the post scripts, the layout rule scripts and the plot scripts |
| rtl/, tb/ | the trim procedure (trim_engine) and its tester sequence |
| tests/ | unit tests of the measurement and rule code, the Icarus tests of the trim procedure, their inputs and planted faults |
| signoff/ | the locked limits, the configurations of the channel and the core, and the pending list |
| doc/ | design review, design notes, OTA design, crossings, datasheet |
