# Design notes

Each design failure met so far, with its cause and its fix. Figures name the run that showed them.

## Photodiode dark current from the kit's dantenna

The first read bench used the kit's dantenna (l = w = 5 um) as the photodiode. The photodiode
drooped about 12 mV/us after each reset, the column ramped through the reset sample, and a dark
read gave 50 mV of column difference (read bench, tt, schematic, first bench version). A DC run of
the diode alone at 2.25 V of reverse bias gives 213 pA at 27 C and 720 pA at 85 C. The model's
breakdown (bv = 11.64 V, nbv = 48.9) is applied by ngspice over the whole reverse range, so the
antenna diode leaks about 8 pA/um2 far below breakdown.

Fix: the photodiode is the n+ to substrate junction of an off HV NMOS with the same 25 um2
(benches/photodiode.spice). The kit's MOS junction model gives 15 fA at 27 C, 0.24 pA at 85 C and
16 fF, against the dantenna's 15.6 fF. The change was reviewed (R11, R12 in design_review.rst).

## Leak through gmin on the floating photodiode

With the new junction the photodiode still drooped 0.22 mV/us, which put a 1.3 mV dark signal on
the column (trim bench, tt). The cause is ngspice's default gmin of 1 pS across each junction:
2.25 V on two junctions is 4.5 pA, three hundred times the junction's own leakage.

Fix: gmin = 1e-15 in the [spice] options of signoff/caycol.toml. The droop is now under 1 uV per
row.

## First row after the operating point

The first dark read after the operating point was 2.4 mV (column) away from the later ones. At the
operating point rs, phr and phs were low, so pd floated near 0.4 V and the column sat at 0 V. The
first reset then had to pull the column up by 1.3 V within the 0.2 us pulse, the column was still
moving when rst fell, and the follower's gate coupling left pd 1.8 mV high. An `.ic` on pd was
ignored by the transient that the control block starts.

Fix: in benches/row.spice, rs, phr and phs start high at the operating point and rst stays high
until 1 us, so the first row starts from a reset pixel and a settled column.

## Read noise hand check

The noise bench (benches/noise.spice) cannot simulate the clocked circuit, because ngspice has no
periodic noise analysis and its devices are silent in transient. It runs .noise on three static
switch configurations and adds the computed kTC of each sampling event, so its figure is an
estimate. Charge conservation on the island gives the held output as

    out = vref + a3 e(hold) + a2 e(phs) - a1 e(phr) - (Cs/Cf) (Vrst - Vsig)
    a1 = (Cs + Cp)/Cf,  a2 = Cs/Cf,  a3 = (Cf + Cp)/Cf

where e is the OTA's input noise at each instant. S_in stays closed across the phr edge, so its
noise on Cs is frozen into the island at phr and again at phs, like the column's. Above 50 kHz the
three instants are taken as uncorrelated and the terms add in power. Below 50 kHz the bench weights
the spectra with the exact phases, which gives 1 at 0 Hz (the OTA offset at out).

We check each term by hand at 85 C (kT = 4.94e-21 J) with Cs = 1.0 pF, Cf = 0.25 pF, the
bench's island parasitic Cp = 136 fF (mostly the input pair's gate) and a column of 2.0 pF. The
OTA terms use a single pole with an excess noise factor n of 4 and Cc = 1.3 pF, so the OTA's
output noise in unity gain is sqrt(n kT/Cc) = 123 uV rms whatever Gm is. All figures are referred
to the column line, and the bench figures come from the noise bench at ss_hot on the extracted core
(`signoff sim signoff/caycol.toml noise --corner ss_hot`).

| term | hand formula | hand (uV) | bench (uV) | budget (uV) |
|---|---|---|---|---|
| OTA frozen at phr | 123 (Cs + Cp)/Cs | 140 | 176 | 190 |
| OTA frozen at phs | 123 sqrt(Cf/(Cs + Cf + Cp)) | 52 | 91 | none |
| island kTC | sqrt(kT (Cs + Cf + Cp))/Cs | 83 | 78 | 70 |
| S_in kTC, two samples | sqrt(2 kT Cs Ccol/(Cs + Ccol))/Cs | 81 | 77 | 55 (one sample) |
| column, two samples | sqrt(2 kT/Ccol), before the devices' excess noise | 70 | 95 | 55 |
| hold, Cs in series with its floating plate | 123 sqrt((Cf + Cp + 12 fF)/Cf)/4 | 39 | 49 | 45 |
| slow noise below 50 kHz | | | 19 | 30 |
| total | | 215 with the bench's column | 251 | 225 |

The kTC terms agree within the unit capacitance, which is about 275 fF at wcs. The island figure
treats col and out as AC grounds, so it errs high. The OTA noise frozen at phr is 26% above the
single-pole figure, an effective excess noise factor near 6.3, because the mirror and degeneration
devices add to the pair's noise and the reset-phase loop peaks at its 60 deg margin. The frozen
term at phs is further above its hand figure, because the amplify-phase loop is slower than the
single pole assumes and the bench integrates the whole band. The column term carries the
follower's and the load's excess noise.

The estimate is 236 uV at tt, 251 uV at ss_hot and 282 uV at ss_hot_bcs (noise bench, extracted
core), against the specification's 300 uV and the 285 uV design target. Two terms that the budget
does not carry (the OTA noise frozen at phs and the S_in sample at phr) are included. The bench
itself checks that each fully-on switch adds positive channel noise and that the open-island
operating points sit at the dark level, and it withholds read_noise_uv when a check fails. Before
the figures were trusted, the nulling rppd was seen to make noise in .noise, so the estimate
includes it.

## Row-to-row memory from the charge tolerance

With the real trim DAC the trim bench gave an LSB of 0.47 mV between the rows at codes 15 and 16,
against 1.47 mV when the same codes were read in the order 16, 15, 16, 15 (trim bench, tt). Reads
at one code after a large code step swung by up to 0.6 mV (column) for three rows. Tightening
reltol to 1e-5 moved the error without removing it, while chgtol = 1e-16 (ngspice's default is
1e-14 C) brought the three reads after a step within 10 uV of each other. The error came from the
truncation control on the floating island and Cs plates, not from the circuit.

Fix: chgtol = 1e-16 in the [spice] options of signoff/caycol.toml, at no cost in CPU time. The LSB
now reads 1.39 mV at tt.

## Systematic dark offset took the trim range at ff_cold

With the half-size S_rst dummy (2.5 um) the dark level at code 16 sat 4.9 mV (column) above vref
at tt and 5.4 mV at ff_cold, so the span towards code 0, measured from zero offset, was 14.3 mV at
ff_cold against the 15 mV row (trim bench, ff_cold). The S_rst PMOS is not the only source of
charge on the island: the NMOS half of S_rst and the S_in pedestal (6.4 mV at the output) add to
it, so the half-size rule over-compensates. The offset moves about 3.5 mV (column) per um of dummy
width.

Fix: the dummy is 1.2 um wide. The mid-code dark level is now 0.2 to 0.7 mV at the four corners
and the smaller span is 19.4 mV at ff_cold.

## Read noise at 85 C with the smallest capacitors

The first cut read 321 uV at ss_hot_bcs (ss, 3.0 V, 85 C, bcs resistors and capacitors) against
the specification's 300 uV (noise bench, schematic). The slow corners had taken wcs capacitors,
the largest, which hid it. Term by term: OTA noise frozen at phr 231 uV, column 136 uV, OTA noise
frozen at phs 108 uV, island kTC 86 uV, S_in kTC 85 uV, hold 63 uV and slow noise 29 uV. A device
breakdown of the column term (a .noise run of the bench's hold configuration) showed the pixel
follower's flicker noise at 65 uV, the follower's and the load sink's channel noise at 35 uV each
and the ibias diode through vbn at 32 uV, all at the column in one sample.

Fix, in three steps, each run at ss_hot_bcs:
- The follower is 3/0.9 um, six times the first cut's area, so its flicker noise falls by about
  2.4 in rms. The column term fell to 105 uV and the total to 306 uV.
- Cc is 1.3 pF and Gm was raised with it (tail 26 uA, units 250 nA), which lowers every OTA term.
  The frozen term fell to 199 uV.
- With the CDS switches at their rated lengths, the estimate is 282 uV on the extracted core
  (noise bench, ss_hot_bcs), against a design target of 285 uV.

The OTA's excess noise factor is 4.1 from channel noise at tt on the first cut (5.1 with flicker at
1 MHz). That figure came from a hand run and is no longer tracked; the noise bench's terms are.

## Source resistors on the mirror

To lower the mirror's share of the OTA noise, 10 kOhm rppd resistors were put in the mirror's
sources. The noise fell (frozen term 193 uV at ss_hot_bcs), but the mirror diode then sat 0.34 V
below the second stage's gate: tdp was 1.69 V and tdn 2.03 V at ss_hot, which left M1 with 0.22 V
of VDS. The pair's unequal output conductance turned common mode into a differential signal, and
CMRR fell to 40 dB at ss_hot (OTA bench).

Fix: no source resistors. The mirror is 9/1 um, so that its VSG at about 16 uA matches the
second stage's and the pair's drains sit together (CMRR back to 72 dB at ss_hot_bcs).

## Feed of the degeneration diode

With the first cut's 7.5/1 um feed, an ideal feed raised CMRR at ss_hot from 75.3 to 87.0 dB, so
the feed and not the tail set common-mode rejection. Four feeds were run (OTA bench, schematic):

| attempt | feed | CMRR at ss_hot_bcs (dB) | with ideal feed | with ideal tail |
|---|---|---|---|---|
| 1 | 20/10 um at 1.7 uA | 67.2 | 82.6 | 67.2 |
| 2 | 20/10 um, diode overdrive lowered to 0.2 V | Gm fell to 22 uS at ss_hot | | |
| 3 | two 20/10 um in series at 1.7 uA | 58.0 | 83.1 | 58.0 |
| 4 | 40/10 um at 0.85 uA (kept) | 72.0 | 74.6 | 72.0 |

In attempt 2 the triode devices lost their gate drive at 85 C and left the triode region. In
attempt 3 the stack needed more than the 0.25 V it has at ss_hot. Attempt 4 runs the feed in weak
inversion at half the current, so it saturates in the headroom it has, and measures 23 MOhm in
place at ss_hot_bcs and 31 MOhm at ss_cold.

What is left is not the tail. In a simulation without mismatch the mirror cancels most of the
tail's common-mode current, so an ideal tail moves CMRR by under 0.1 dB at every corner, while an
ideal feed still moves it by up to 2.6 dB at the hot corners. The rest is set by the pair's drain
asymmetry. The item stays open (signoff/pending, ota_cmrr_source).

## Island coupling in the drawn core

The first extraction of the drawn core moved the gain from 3.9993 to 3.9741 at tt (read bench).
The extracted netlist holds 1.6 fF from inn to out, in parallel with Cf, and 4.2 to 4.5 fF from
inn to tdp and tdn. The gain error grows by Cpar/Cf, 0.65%, and stays well inside the 2% row.
Note that a drawn CDS stage will add to this.

## Gate stress after a saturated read

The first run of the stress bench (`make stress`, ff_cold, extracted core) showed the clamp doing
its job, with the column held at 0.43 V, but three CDS devices still above 3.0 V gate-source at
lengths below the rated ones. A saturated read clips out to 0 V and drags the column to 0.29 V
for a moment before the clamp catches it. S_in's NMOS then saw 3.18 V, S_rst's NMOS 3.26 V when
the next reset closed onto the clipped output, and the PMOS dummy 3.17 V while the island sat low.
All three were drawn at the minimum length (0.45 um NMOS, 0.4 um PMOS).

Fix: the three take the rated lengths (0.6 um NMOS, 0.5 um PMOS) at the gate area they had, so
their channel charge and the trim balance stay close. The trim spans at ff_cold moved from 20.7
and 19.8 mV to 21.5 and 19.0 mV (trim bench, extracted core), and the reset-phase margin rose by
1 to 2 deg at every corner (stab bench).

## Supply ripple through the switch wells

After the redesign for noise, ripple rejection was 26.4 dB at ff_cold and 26.5 dB at ss_hot_bcs
(ripple bench, extracted core), below the 27 dB design target. A copy of the ripple bench with a
separate supply for each block, run once at ff_cold and not kept in the repository, split the
column-referred error of 0.96 mV as follows: the core 0.84 mV, the CDS stage's PMOS wells 0.11 mV
and the column load 0.02 mV. Within the core, the OTA gave nearly all of it and the trim DAC
0.03 mV (schematic core). The OTA's supply rejection at 100 kHz is its open-loop gain there,
because the Miller capacitor makes the second stage follow vdda above the dominant pole. The wells
of S_rst's PMOS and its dummy sit on the island, which holds the CDS difference.

Fix: those two wells are tied to vclk, which carries no ripple. The island never rises above vclk,
and out rises above it only in overload. Ripple rejection is now 27.3 dB at ff_cold and 27.7 dB at
ss_hot_bcs. The core's share is a property of the Miller OTA and is what keeps the 32 dB stretch
row out of reach (signoff/pending).

## Plan review example R8

The plan's review gave +22 mV fitting to code -1.6 (R8). At the nominal 1.43 mV LSB it fits to
0.6 and passes, so tests/logic uses readings just beyond each end of the code range instead.

## Figures against the plan's budgets

With the core extracted, the channel lands near the plan's budgets for swing, power, trim, ripple
and phase margin (README). Three figures are far from their budgets.
- Settling is 0.63 us at tt and 0.89 us at ss_hot against a budgeted 1.3 us at ss_hot (read bench,
  extracted core). The amplify-phase loop closes at 2.0 MHz at tt (stab bench), a time constant of
  80 ns, so the 2 mV band takes about 0.6 us. The budget added the 0.2 us reset pulse and 0.25 us
  of slew to 7.5 time constants of 110 ns in series, while the output follows the column during the
  reset pulse.
- INL is 0.0014% at tt against a budgeted 0.1% (inl bench). The budget assumed the gain error to
  change over the swing as much as the loop-gain error itself, but the OTA keeps about 80 dB of
  open-loop gain at out = 0.5 V and 84 dB at 2.5 V (OTA bench, tt, schematic). The gain of 3.974
  at tt is 0.65% low mostly from the extracted 1.6 fF beside Cf, a fixed ratio that does not
  change over the swing.
- Read noise is 236 uV at tt and 282 uV at ss_hot_bcs against a budgeted 225 uV. The bench carries
  two terms that the budget leaves out (the OTA noise frozen at phs and the S_in sample at phr),
  and the OTA's effective excess noise factor is near 6 against the plan's 4 (Read noise hand
  check).

## S_rst step of the model

The first model fit took the S_rst step from the output 180 ns after phr opened, and the dark
read of the model sat 1.2 mV above the transistors at the output at tt (0.30 mV at the column).
In the fit run with the column held still, the output keeps drifting by -0.9 mV for the 2.8 us
after that point, a slow tail of the charge that S_rst leaves on the island. The fit now takes the
step from the relaxed level to the level just before phs, in the row with no column step, so the
tail is part of the step. The dark error fell to 0.07 mV and the full error to 0.14 mV at tt (model
bench). The step with the column at 0.87 V during phr is 0.2 mV larger at the output than at
1.27 V, which the model leaves out because it reaches the column as 0.05 mV.

## Model runs that lost a printed level

The model bench first wrote ngspice's stdout and stderr to one file. At one run a convergence note
on stderr landed inside the line that printed a code's level (vos_23 = 2.5Note: ...), and the bench
stopped on the missing value. Each run now writes stderr to a file of its own. The same bench run
also showed a race in the model: its time step could fall on the phr edge before the edge handler
stored the column, and one step of amplification ran from a stale base, 10 mV off. The amplify
phase now starts only once the edge handler has run.

## Size of the trim engine

The first cut of trim_engine divided in one cycle with operands as wide as a 24-bit reading allows:
371 flip-flops and 3,478 cells mapped by yosys on the typical library, 5,229 cells through the
flow. A slope check runs before the divider, so 3D is bounded from below and the quotients of
32 |S| / 3D and 32000 |S| / 3D fit 10 and 18 bits. The engine now shares one 27-bit adder between
the fit sums, the checks and a shift-subtract divider that makes one quotient bit a cycle, takes
19-bit readings (+-262 mV at the output, far beyond any part that trim can correct) and has
129 flip-flops and 948 cells under the same yosys script. The flow's synthesis maps for speed by
default and gave 1,591 cells. Mapped for area, it gives 1,203, and 1,363 after placement, clock
tree and hold repair, with 0.307 and 0.100 ns of slack at 20 ns (flow bench).

## Trim DAC imbalance at the mid code set the common mode

With cascodes on the pair and the tail's cascode removed, CMRR was 84.4 dB at tt and an ideal
tail lowered it to 83.3 dB (OTA bench, schematic). A copy with the trim DAC replaced by two equal
ideal sinks read 93.5 dB, and 101.2 dB with an ideal tail as well. At code 16 the DAC put 16 units
on tdn and 15 on tdp, so the pair halves ran one unit apart, and that imbalance, not the tail,
set the common-mode gain. One unit now always feeds sump (xunits_mid), so code k puts 32 - k units
on tdp and k on tdn and the halves are equal at code 16. The range runs 16 steps below the mid
code and 15 above it.

## Pair cascodes on a fixed gate

The pair cascodes take their gates from vgdeg, which follows the tail. A trial copy with the gates
held at vgdeg's DC level read 52.3 dB of CMRR against 84.4 dB (OTA bench, tt, schematic), because
the pair's drains then stay put while its sources follow the input, and the pair's drain-source
voltage moves with the common mode. The gates stay on vgdeg.

## Pair squeezed by its cascodes at 85 C

The first pair cascodes (8/1 um in two fingers) left the pair 0.134 V of drain-source at ss_hot,
and Gm fell from 78.6 to 69.8 uS at ss_hot_bcs (OTA bench, schematic). At 20/1 um in four fingers
the cascodes run closer to weak inversion, the pair's drains sit about 0.1 V higher and Gm is
77.3 uS there and 96.3 uS at tt. The cascodes keep 0.35 V of drain-source at ss_cold.

## Larger S_rst moved the dark level

S_rst's PMOS went from 5.0/0.4 to 7.0/0.5 um (rated length, and 12% more width for the body
effect of its well on vdda). With the 0.96 um dummy the dark level sat -5.4 mV from zero offset at
the column at tt and the span above the mid code fell to 12.9 mV at ff_cold (trim bench,
schematic). The dark level moves by about 4.1 mV per um of dummy width, so the dummy is now 2.5 um,
which gives +1.0 mV and spans of 19.8 and 20.4 mV at ff_cold (trim bench, schematic).

## Common-mode and ground rejection against the tail

The tail must set CMRR and ground rejection. The OTA bench compares a plain schematic copy of the
OTA with copies that have an ideal tail, an ideal feed for the degeneration diode, or the second
stage sized to put tdn on tdp's level at tt (matched halves). Three designs were run:

| attempt | design | CMRR at tt (dB) | ideal tail, CMRR / ground (dB) | matched halves (dB) |
|---|---|---|---|---|
| 1 | pair cascodes on vgdeg, tail without cascode at 15.6/2 um | 84.4 | -1.1 / -0.4 | |
| 2 | attempt 1 with the mid unit in the DAC | 92.7 | +7.1 / -5.8 | |
| 3 | attempt 2 with the second stage at 16/0.8 um (tdn within 1.3 to 8 mV of tdp) and 20/1 um pair cascodes | 100.7 | +21.9 / -11.4 | +1.2 |
| 4 | attempt 3 with a 3.9/0.5 um tail | 83.7 | +24.7 / +6.4 | +18.4 |

Attempt 3 is the design, with the pair cascodes later shortened to 20/0.5 um (Pair cascodes at
ss_hot). In the final `signoff run signoff/caycol.toml` its CMRR is 99.7 to 101.9 dB over the five
corners, an ideal tail raises it by 12.2 to 27.4 dB and an ideal feed moves it by under 0.2 dB, so
the tail sets CMRR. Ground rejection is not set by the tail. In this bench a ground signal moves vssa against
vdda and the inputs, so it is a common-mode signal plus a supply signal of opposite sign. The
supply path alone gives 87 to 102 dB at 100 Hz (psrr_db), which is below or beside the tail's
common-mode term, and the two partly cancel. An ideal tail removes the cancelling term and ground
rejection falls by 11 to 12 dB. Only a tail term far below the supply term would let the tail set
ground rejection, and attempt 4 shows that a tail short enough for that gives up 17 dB of CMRR
and moves the first-stage balance by tens of mV over corners. The matched-halves copy moves the
rejections by 0.7 dB at tt but by 9.3 dB at ss_hot and ss_hot_bcs, where its fixed width puts tdn
a few mV off tdp; near 100 dB the rejection follows first-stage imbalances of a few mV. Both stay open in
signoff/pending (ota_cmrr_source).

## Driver tails past the 2 ns filter

The stress bench judges a gate voltage only when it is held for 2 ns, so that edge overshoot on the
vclk drivers is printed and not judged. With S_rst widened to 7.0/0.5 um, the old first inverter
of phr (1.0/0.5 and 0.6/0.6 um) left phr_b 1.5 to 2.2 mV beyond its rail for over 2 ns after each
edge, and gate-source read 3.3015 to 3.3022 V at vclk = 3.3 V (stress bench, tt and ff_cold,
schematic). The phr drivers are now 3.0/0.5 and 1.8/0.6 um, then 3.0/0.5 and 1.5/0.6 um, and the
phs first inverter 2.0/0.5 and 1.2/0.6 um. The tails now stay within 0.5 mV, under the 1 mV to
which the stress bench gives its judged figure (a node near 3.3 V is known to 0.33 mV at
reltol = 1e-4).

## Column dragged below the clamp after an over-range read

After a twice over-range read, out sat at 0 V and the island far above it. At the next row start
S_rst shares their charge at once, the island falls by over 1 V, and Cs drags its bottom plate
to -0.1 V and, through S_in, the column to 0.23 V. S_in's NMOS then held 3.40 V gate-source for
about 6 ns and the pixel's select device 3.37 V (stress bench, tt, schematic). Two changes mend it.
An output clamp (an NMOS follower from a vclk-gated feed, its gate one high-overdrive NMOS drop
above vssa) holds out near 0.25 V, and the column clamp's sense device is 1.6 um long in place of
2.6 um, which raises the clamp level from 0.43 to 0.48 V. The worst held gate voltage is now
3.300 V at tt and ff_cold and 3.276 V at ss_hot_bcs (stress bench, extracted core). Slowing the
closing edge of S_rst was tried first. It moved the dip later but left the select device at
3.33 V and let phr_b, held by a 1 uA sink, be kicked below 0 V for more than 2 ns.

## Output clamp window

The clamp must draw under 1% of the second stage's 38.5 uA at out = 0.5 V and 85 C. A 20/1 um
follower whose gate diode is 0.3/6 um held out at 0.27 V at ff_cold but drew 0.63 uA at 0.5 V at
ss_hot. At 80/1 um the clamp sat at 0.36 V and drew 2.5 uA. The clamp's current falls by a decade
for about 98 mV at 85 C, so the 2 decades between 38.5 uA and 0.385 uA need 0.2 V, and the clamp
level moves with temperature the wrong way for a single threshold reference. The design takes
0.3/9 um at 0.35 uA, which gives 0.23 V and 0.13 uA at ss_hot (`signoff sim signoff/caycol.toml
out_clamp --corner ss_hot`, schematic). The second-stage PMOS then still sees up to 3.37 V
drain-source at 3.6 V, but only while out is held at the clamp and the device is off.

## The output clamp back-fed vclk

A review of the clamp found that with vdda up and vclk down its vclk end becomes its source. voc,
made from vdda, sits near 1 V, S_rst is closed by the leakers, the OTA holds out near 2.5 V, and
the clamp passes 0.15 to 0.25 mA a column into the unpowered vclk. The clamp's drain is now fed
from vdda through an NMOS whose gate is vclk, so the path is open while vclk is down.

## Driver outputs lifted at power-up

With the S_rst and dummy wells moved back to vdda (G3), the power-up bench still read 422 to
606 mV of forward bias in the vdda-first order. The S_rst and dummy gates follow their vdda wells
through the gate capacitance while the vclk drivers are unpowered, and lift the drivers' drains
over their vclk wells. Three NMOS leakers (0.3/10 um, gates on vbn) now sink about 0.1 uA from
phr_b, phr_t and phs_b, and the same order reads under 0.2 V there (power-up bench, schematic).

## Trim DAC nodes lifted at power-up

With the core extracted, the power-up bench found two more lifted nodes that the schematic had
not shown. With vclk first, vbt (the DAC cascodes' gate) rose through its wiring and gate
couplings to vclk-driven nodes and forward-biased the drain of xbt_psrc into its vdda well by 290
to 398 mV. With vdda first, bit_b of the top bit's inverter followed the sum node through its
switch's gate capacitance and forward-biased the inverter's drain into its vclk well by 263 to
332 mV (power-up bench, extracted core). vbt now carries a 0.15 pF cap_cmim to vssa, and each
bit_b a 2/2 um NMOS gate capacitance.

## Pair cascodes at ss_hot

A review of the OTA's headroom asked for at least 50 mV between the pair's drain-source voltage
and its saturation voltage at 3.0 V. With 20/1 um cascodes the pair had 46 mV at ss_hot. At
20/0.5 um the cascodes run nearer weak inversion and the pair keeps 118 mV there and 174 mV at
ss_cold, the cascodes 93 mV at both (operating point at tt's sizes, schematic). Gm rose from 96.3
to 99.6 uS at tt and from 77.3 to 79.8 uS at ss_hot_bcs (OTA bench).
