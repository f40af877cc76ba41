# Crossings

The lock's five corners leave out some crossings of the supply, temperature and passive ranges.
We run the shortest bench of each block at seven of them: read (pixel, column load, CDS stage and
the settling, gain and power rows), stab (both loops), trim (the DAC), noise, and stress (the
device ratings over an over-range and a saturated read). The corners are defined in
benches/crossings.toml and run by

    make -j4 crossings

which writes every figure and row verdict, failures too, to build/crossings/summary.txt. Every
run takes the core drawn and extracted and the other blocks as schematics.

| crossing | process | vdda | temp | resistors, capacitors | vclk |
|---|---|---|---|---|---|
| ff_hot_low | ff | 3.0 V | 85 C | bcs | 3.0 V |
| ss_cold_high | ss | 3.6 V | 0 C | wcs | 3.3 V |
| ss_cold_bcs | ss | 3.0 V | 0 C | bcs | 3.0 V |
| ff_cold_wcs | ff | 3.6 V | 0 C | wcs | 3.3 V |
| tt_hot_high | tt | 3.6 V | 85 C | typical | 3.3 V |
| ff_cold_vclk_low | ff | 3.6 V | 0 C | bcs | 3.0 V |
| ff_hot_high | ff | 3.6 V | 85 C | bcs | 3.3 V |

The device ratings are most at risk at the full supply, so the stress bench runs there at both
process extremes (ff_hot_high and ss_cold_high) as well as at the other crossings.

## Results

Every figure comes from one `make -j6 crossings` of this design, with the core drawn and
extracted and the other blocks as schematics.

| figure | ff_hot_low | ss_cold_high | ss_cold_bcs | ff_cold_wcs | tt_hot_high | ff_cold_vclk_low | ff_hot_high |
|---|---|---|---|---|---|---|---|
| output swing (V) | 1.9990 | 1.9987 | 1.9988 | 1.9992 | 1.9987 | 1.9993 | 1.9989 |
| gain | 3.9985 | 3.9987 | 3.9988 | 3.9989 | 3.9986 | 3.9989 | 3.9985 |
| settling (us) | 1.044 | 1.011 | 0.927 | 1.019 | 1.085 | 0.933 | 1.039 |
| power (uW) | 272.3 | 326.6 | 273.6 | 328.9 | 323.9 | 328.9 | 325.0 |
| read noise, estimate (uV) | 277.7 | 211.0 | 237.0 | 208.7 | 262.4 | 233.8 | 277.2 |
| trim span below (mV) | 24.97 | 21.09 | 21.37 | 19.88 | 25.27 | 20.06 | 24.51 |
| trim span above (mV) | 23.20 | 19.56 | 19.70 | 18.64 | 23.55 | 18.48 | 23.05 |
| phase margin, amplify (deg) | 86.2 | 89.0 | 87.0 | 89.2 | 87.1 | 87.0 | 85.9 |
| phase margin, reset (deg) | 52.8 | 60.9 | 53.4 | 62.8 | 55.5 | 54.6 | 52.2 |
| gate-source or gate-drain held 2 ns (V) | 3.134 | 3.300 | 3.128 | 3.300 | 3.300 | 3.128 | 3.300 |
| devices above 3.3 V drain-source while on | 0 | 2, missed | 0 | 0 | 2, missed | 0 | 2, missed |
| tdn below vdda at its highest (V) | 0.416 | 0.421 | 0.396 | 0.362 | 0.463 | 0.358 | 0.432 |
| image lag after a full read (mV) | 0.228 | 0.103 | 0.031 | 0.199 | 0.280 | 0.056 | 0.216 |
| image lag after a saturated read (mV) | -0.033 | 0.017 | -0.022 | 0.030 | -0.010 | -0.062 | -0.009 |

Every row of the lock holds at every crossing, with one exception and one note:

- stress_drain_on is missed at ss_cold_high, tt_hot_high and ff_hot_high. Its two devices are the
  second-stage PMOS's two fingers. During the twice over-range read out sits on the output clamp
  near 0.25 V, so the PMOS holds 3.37 to 3.39 V from vdda = 3.6 V, and its gate-source sits just
  past the 0.5 V that the stress bench counts as on, for 44 ns at ss_cold_high and for 2.8 to
  5.4 us at the hot crossings. At ff_cold, the lock's 3.6 V corner, it stays under. Holding out
  at 0.3 V or more would keep it under 3.3 V, but the clamp must also draw under 1% of the second
  stage's current at out = 0.5 V and 85 C, and no single-threshold clamp meets both over
  temperature (doc/design_notes.md, Output clamp window). It stays open in signoff/pending.
- The power row is held at tt only. At vdda = 3.6 V it reads 324 to 329 uW, which the
  specification does not judge.

The ripple, INL, offset and power-up benches are not run at the crossings.
