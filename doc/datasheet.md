# caycol datasheet

caycol reads one 3T pixel column through a correlated double sampling stage with a gain of 4 and a
5-bit dark-level trim. The output falls from vref at dark to vref minus 2 V at a full 0.5 V pixel
swing, and is held for the next stage from phs opening to the start of the next row. All figures
here come from the schematic at tt (3.3 V, 27 C); the README's table names the bench of each.

## Pins

| pin | level | function |
|---|---|---|
| vdda | 3.0 to 3.6 V | analog supply |
| vssa | 0 V | ground and substrate |
| vpix | 2.3 V | pixel reset drain and follower drain |
| rs, rst | 0 to 3.6 V | row select and pixel reset, from the row logic |
| vref | 2.5 V | CDS reference, dark output level |
| ibias | 5 uA | bias current, sunk by the channel from a source on vdda |
| phr, phs | 0 to vdda | reset and input-sample clocks, high closes S_rst and S_in |
| trim4 to trim0 | 0 or vdda | trim code, static during a read, code 16 after reset |
| col | 0.6 to 1.3 V | column line, 2 pF of wire |
| out | 0.5 to 2.5 V | held output, into up to 2 pF |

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
photodiode, so the dark level moves by -16.4 mV referred to the column, about three quarters of
the trim range (shutter bench, `make shutter`, tt, schematic).

Light must not reach the photodiode between the end of the rst pulse and phs opening. Under
continuous light the reset sample carries 2.6 us of the next frame's integration, so the column
difference reads low by Iph x 2.6 us / Cpd times the follower's gain of about 0.85, and the column
keeps moving while the output settles. Cpd is about 17 fF, from the read bench's exposure (4.27 nA
for 2.4 us gives 0.5 V at the column).

## Trim

The trim code moves the dark level by 1.38 mV per code referred to the column (tt), upwards with
the code. From zero dark offset the range reaches 22.2 mV down (code 0) and 21.5 mV up (code 31)
at tt, and at least 19.4 mV each way at every corner of the schematic runs. The production
procedure (rtl/trim_engine.sv) reads the dark output at codes 8, 16 and 24, fits a line and takes
the nearest code. It rejects the part on a missing reading, a slope of the wrong sign or outside
half to twice the nominal 5.72 mV per code at the output, a middle reading more than one nominal
step from the mean of the outer two, or a fitted code outside -0.5 to 31.5.

## Known limits

- The kit's process specification gives 3.3 V as the most gate-source voltage of the HV devices.
  At vdda = 3.6 V the clock drivers exceed it by 9%, and vrow puts 3.6 V from gate to bulk on the
  pixel's reset and select devices at every supply. Lifetime is not simulated.
- Every figure is from the schematic with estimated wire loads. The drawn and extracted core, the
  model and the corner and mismatch closure are not done yet (signoff/pending).
