# Crossings

The lock's five corners leave out some crossings of the supply, temperature and passive ranges.
We run the shortest bench of each block at six of them: read (pixel, column load, CDS stage and
the settling, gain and power rows), stab (both loops), trim (the DAC) and noise. The corners are
defined in benches/crossings.toml and run by

    make -j3 crossings

which writes every figure and row verdict, failures too, to build/crossings/summary.txt. The
figures below come from that run on this landing's design, with the core drawn and extracted and
the other blocks as schematics.

| crossing | process | vdda | temp | resistors, capacitors | vclk |
|---|---|---|---|---|---|
| ff_hot_low | ff | 3.0 V | 85 C | bcs | 3.0 V |
| ss_cold_high | ss | 3.6 V | 0 C | wcs | 3.3 V |
| ss_cold_bcs | ss | 3.0 V | 0 C | bcs | 3.0 V |
| ff_cold_wcs | ff | 3.6 V | 0 C | wcs | 3.3 V |
| tt_hot_high | tt | 3.6 V | 85 C | typical | 3.3 V |
| ff_cold_vclk_low | ff | 3.6 V | 0 C | bcs | 3.0 V |

## Results

All 60 row verdicts of the run are met. The power row is held at tt by the lock; it is judged at
the crossings too and stays under its 320 uW.

| figure | ff_hot_low | ss_cold_high | ss_cold_bcs | ff_cold_wcs | tt_hot_high | ff_cold_vclk_low |
|---|---|---|---|---|---|---|
| output swing (V) | 1.982 | 1.987 | 1.985 | 1.988 | 1.986 | 1.985 |
| gain | 3.9711 | 3.9763 | 3.9712 | 3.9765 | 3.9741 | 3.9719 |
| settling (us) | 0.51 | 0.70 | 0.63 | 0.63 | 0.67 | 0.60 |
| power (uW) | 262 | 314 | 263 | 315 | 312 | 315 |
| read noise, estimate (uV) | 278 | 212 | 239 | 210 | 263 | 235 |
| trim span below (mV) | 26.3 | 22.3 | 22.8 | 21.4 | 26.2 | 21.8 |
| trim span above (mV) | 23.2 | 20.2 | 20.1 | 19.2 | 24.0 | 18.8 |
| phase margin, amplify (deg) | 86.9 | 89.8 | 87.7 | 90.0 | 87.8 | 87.8 |
| phase margin, reset (deg) | 53.0 | 61.1 | 53.4 | 63.0 | 55.9 | 54.9 |

The crossings hold the same design targets as the lock's corners. Noise is highest at ff_hot_low
(278 uV), which shares the hot, small-capacitor conditions of ss_hot_bcs (282 uV). The smallest
trim span, 18.8 mV, comes at ff_cold_vclk_low, where the lower vclk weakens the S_rst drive and
its charge moves the dark level. No crossing needed a mend, so none was added to the project's
corners.

The ripple and INL benches and the offset bench were not run at the crossings.
