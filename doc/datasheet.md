# caycol datasheet

caycol reads one 3T pixel column through a correlated double sampling stage with a gain of 4 and a
5-bit dark-level trim. The output falls from vref at dark to vref minus 2 V at a full 0.5 V pixel
swing, and is held for the next stage from phs opening to the start of the next row. The OTA and
the trim DAC form one drawn core. Every figure here comes from the channel with that core drawn
and extracted and the pixel, column load and CDS stage as schematics, unless it is marked
otherwise. The README names the bench and command of each.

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

The figure shows the reset row, a dark read and a full read at tt (read bench, schematic of every
block, from an earlier landing; `make plots` makes it again). The column dips between rows while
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

Corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, 0 C), ff_cold (3.6 V, 0 C)
and ss_hot_bcs (3.0 V, 85 C, smallest resistors and capacitors). Noise is referred to the column
and is an estimate from static noise analyses plus the computed kTC of each sample
(doc/design_notes.md). The gain sits 0.65% below 4 because the extracted core puts 1.6 fF from the
island to out beside Cf.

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

Over 20 fixed-seed mismatch samples at tt (offset bench), the dark offset before trim has a sigma of
0.84 mV at the column, the procedure picks codes 15 to 17, and the worst offset after trim is
0.66 mV against the 1.5 mV row.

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
