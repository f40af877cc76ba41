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
| col_load | circuits/col_load.spice | col vbn vbc vssa |
| cds_stage | circuits/cds_stage.spice | col inn out phr phs vdda vssa |
| ota | circuits/ota.spice | inp inn out tdp tdn ibias vbn vbc vdda vssa |
| trim_dac | circuits/trim_dac.spice | trim4 trim3 trim2 trim1 trim0 vbn vbc tdp tdn vdda vssa |
| caycol (top) | circuits/caycol.spice | col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vdda vssa |

The OTA's sizing steps are in doc/ota_design.md, the row timing and pins in doc/datasheet.md.

## Results at typical

Every figure below is from the schematic (no layout is drawn yet), at tt (3.3 V, 27 C), made by
`signoff sim signoff/caycol.toml BENCH --corner tt` with the bench named in the table. The offset
figures come from the 20 fixed-seed mismatch samples of that bench.

| figure | limit | tt | bench |
|---|---|---|---|
| output swing, dark to full 0.5 V read (function_tt) | 1.96 to 2.04 V | 2.000 V | read |
| CDS gain | 3.92 to 4.08 | 3.9994 | read |
| settling to 2 mV of a 2 V step into 2 pF | at most 1.5 us | 0.58 us | read |
| power per column | at most 320 uW | 265 uW | read |
| ripple rejection, 20 mV at 100 kHz, column-referred | at least 24 dB (32 stretch) | 29.5 dB | ripple |
| INL, share of the 0.5 V swing | at most 0.2% | 0.0024% | inl |
| read noise, column-referred (estimate) | at most 300 uV rms | 269 uV | noise |
| trim span below zero offset | at least 15 mV | 22.2 mV | trim |
| trim span above zero offset | at least 15 mV | 21.4 mV | trim |
| dark offset after trim, worst of 20 samples | at most 1.5 mV | 0.78 mV | offset |
| dark offset before trim, sigma of 20 samples | at most 4 mV (stretch) | 0.83 mV | offset |
| phase margin, amplify phase | at least 60 deg | 87.7 deg | stab |
| phase margin, reset phase | at least 45 deg | 58.1 deg | stab |
| model against transistors, dark and full | at most 2 mV | not built | model |
| logic bench failures, unknowns after reset | 0 | not built | logic |
| trim_engine slack at slow and fast corners, violations | at least 0 ns, 0 | not built | flow |

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are silent
in transient, so the bench adds .noise of three static switch configurations to the computed kTC
of every sampling event (doc/design_notes.md, Read noise hand check).

The same benches were run once at each corner of the lock, on the schematic, with
`signoff sim signoff/caycol.toml BENCH --corner C`. Every binding row is met wherever the lock holds it. The
stretch ripple row of 32 dB is missed at every corner. Power and mismatch are held at tt alone.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| swing (V) | 2.000 | 1.999 | 1.997 | 2.000 |
| gain | 3.9994 | 3.9991 | 3.9993 | 3.9995 |
| settling (us) | 0.58 | 0.94 | 0.66 | 0.57 |
| power (uW) | 265 | 242 | 241 | 289 |
| ripple rejection (dB) | 29.5 | 30.3 | 30.0 | 27.6 |
| INL (%) | 0.0024 | 0.0011 | 0.0017 | 0.0039 |
| read noise, estimate (uV) | 269 | 288 | 245 | 265 |
| trim span below / above zero offset (mV) | 22.2 / 21.4 | 27.1 / 25.9 | 22.1 / 21.0 | 19.5 / 19.5 |
| phase margin, amplify / reset (deg) | 87.7 / 58.1 | 88.3 / 60.0 | 89.0 / 61.6 | 86.9 / 55.6 |

Items that are not met or not built yet stand in signoff/pending, which CI prints.

## Commands

    make read     # a dark and a full read at typical, with every figure of the read bench
    make test     # CI's checks: unit tests, logic tests, signoff run, then the open items

`make test` needs `signoff`, the project's sign-off tool, on the PATH, together with ngspice,
Icarus Verilog, yosys and the ihp-sg13g2 kit under PDK_ROOT. The last line that signoff prints is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending, which `make test` prints after the verdict.

Three more targets run benches that no row judges, outside CI:

| target | what it runs |
|---|---|
| `make shutter` | the dark-level shift of a frame reset with rs low, stated in the datasheet |
| `make light` | a full read with the light left on, which shows the reset-sample ramp |
| `make plots` | the read bench, then doc/read_tt.png from its waveforms (needs matplotlib) |

## CPU time

User CPU seconds of one run of each bench at each corner on this machine, from the `signoff sim`
runs above (kit loading included). The offset bench runs at tt only, once for each of its 20
samples.

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| read | 16 | 22 | 20 | 23 |
| ripple | 27 | 23 | 36 | 26 |
| inl | 26 | 23 | 34 | 26 |
| noise | 9 | 6 | 13 | 8 |
| stab | 5 | 6 | 16 | 6 |
| trim | 13 | 12 | 16 | 13 |
| offset, 20 samples | 368 in all | | | |

That is about 13 CPU minutes for the schematic rows. The whole `make test` took 2 minutes of wall
time on 8 cores.

## Repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| benches/ | plain ngspice decks, the row timing (row.spice) and the photodiode bench model |
| scripts/ | the offset command bench and the measurement code that the benches' post scripts use |
| rtl/, tb/ | the trim procedure (trim_engine) and its tester sequence |
| tests/ | unit tests of the measurement code, the Icarus tests of the trim procedure, their inputs |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design notes, OTA design, datasheet |
