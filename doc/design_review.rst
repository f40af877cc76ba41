Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification and the
plan. Each finding below was shown with a concrete failing case. The table keeps the case, its
severity, the fix now in the design, and the test or run that covers it. Findings R11 and R12 come
from the review of one later change (the photodiode junction, see below), and C1 to C4 from a
second review of the plan. F1 to F10 come from a review of the first-cut channel, which was read
as a designer reads it and measured at crossings of the specification's ranges, and D1 to D5 from
a review of the plan's answers to them. E1 to E5 come from a fresh review of the changes made
while closing the corners and of the core's floorplan. G1 to G18 come from a review of the signed-off
channel, run at cases that it was never run at, and N1 to N5 from the review of the plan's next
stage that answers them. M1 to M3 cover the model, the trim engine and the flow. V1 to V5 come
from a review of the changes that the ratings, power-up and OTA work made beyond that plan (the
output clamp, the power-up leakers, the row timing, the column clamp level, the OTA's cascodes,
the DAC's mid unit), by a reviewer who read only the specification, the plan and a list of the
changes.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A photocurrent left on through the read row keeps discharging the photodiode after the
       reset, so the column ramps about 75 mV before phs opens and the output never enters the
       2 mV band (settling near 2.8 us at every corner).
     - The photocurrent is a pulse that ends before the read row starts (benches/photodiode.spice,
       exposures in the last 2.4 us of the previous row). The datasheet states what continuous
       light adds.
     - read bench (exposure pulse). ``make light`` runs the light-left-on case outside CI: at
       0.65 nA the column ramps 94 mV through the reset sample and settling reads 2.76 us (light
       bench, tt, extracted core, 0.5 us rst pulse).
   * - R2
     - high
     - Settling judged against the held output counts the S_in pedestal (a few mV at phs) as a
       settling error, so settle_us reads about 2.8 us.
     - The band is taken around the output 20 ns before phs opens and the window ends there. The
       pedestal is an offset and is printed on its own.
     - read bench prints ``pedestal_mv`` beside ``settle_us``.
   * - R3
     - high
     - At vref = 2.5 V the NMOS half of S_rst has too little drive, so S_rst is a PMOS switch of
       several kOhm inside the reset-phase loop. With 5 kOhm and Gm 1.33 times typical the reset
       phase margin falls to 37 to 41 deg against 45.
     - S_rst PMOS of 5/0.4 um, under 1.5 kOhm at ss_cold, second stage at 40 uA, rppd nulling
       resistor in series with Cc.
     - stab bench, reset configuration with the real cds_stage switch, every corner.
   * - R4
     - high
     - A model that takes Vos(code) from the OTA alone misses the S_rst charge at the phr edge
       and the S_in pedestal at phs, several mV each, and fails the 2 mV model rows.
     - The model steps at both switch edges, with its parameters fitted per corner from the CDS
       stage with its real switches.
     - model bench at every corner (model_dark and model_full). The fitted S_rst step is -8.4 to
       -11.4 mV and the pedestal +3.2 to +5.9 mV at the output, and the model meets the
       transistors within 0.20 mV at the column.
   * - R5
     - medium
     - The first noise budget left out the OTA noise frozen on the island at phr (multiplied by
       (Cs + Cp)/Cf) and the kTC of the phs sample. The true estimate is 235 to 260 uV where
       150 uV was budgeted.
     - The noise bench adds the reset-configuration .noise times (Cs + Cp)/Cf, the hold-phase
       term and every sampling kTC. Cc is 1.0 pF and the excess noise factor at most 4.
     - noise bench, with a hand check of each term in doc/design_notes.md.
   * - R6
     - medium
     - The trim LSB, range and GBW were worked with two different values of Gm. With 160 nA units
       the range at the strongest corner is 15.0 mV against the 15 mV rows.
     - One Gm of 63 uS throughout, 180 nA units, LSB 1.43 mV, range about 22 mV nominal.
     - trim bench at every corner.
   * - R7
     - medium
     - The worst of four ripple phases can read 3 dB better than the true amplitude, so a design
       with 22 dB can pass at 25 dB.
     - The error is the amplitude fitted from the four phases plus the magnitude of their mean.
     - ripple bench; ``ripple_error`` tests in tests/test_measure.py (known phase, worst sample
       reading low).
   * - R8
     - medium
     - A procedure that clamps its code passes a part whose fit lies outside the code range.
     - The procedure fails when the unclamped code lies outside -0.5 to 31.5.
     - tests/logic (cases just beyond each end). Note that the plan's example of +22 mV fitting
       to code -1.6 holds only for a 1.25 mV LSB; at the nominal 1.43 mV it fits to 0.6 and
       passes, which the tests also show.
   * - R9
     - medium
     - Without a CPU budget the benches would take 17 to 44 minutes on 8 cores, hours with the
       light left on.
     - Gated light, several rows in one transient, the offset bench as two short transients per
       sample, mismatch at typical only.
     - CI's timing of each bench, recorded in the README.
   * - R10
     - medium
     - The offset bench reruns ngspice for each code. The mismatch draws repeat only if every deck
       has the same devices in the same order.
     - Codes are set by source values (``trim_steps``), never by netlist edits.
     - offset bench repeats code 16 in its second run and prints ``repeat_uv``.
   * - R11
     - medium
     - With rst low the operating point leaves pd near 0 V, so a .noise run of the pixel sees the
       follower off and the column near 0 V, and may add the junction's shot noise from 10 Hz
       (about 560 uV at the column at 85 C).
     - The noise bench holds rst high so pd sits at vpix, and drops the reset device's term as
       the excluded reset kTC. Transients start from an operating point with rst high.
     - noise bench; benches/row.spice holds rst high until 1 us.
   * - R12
     - low
     - The photodiode capacitance changes with voltage by about 4% over the swing, so an INL fit
       against exposure shows a 0.34% bow from the pixel alone.
     - INL is fitted against the measured column difference, as the specification defines it.
     - inl bench (``inl_points.txt`` holds column difference and held output).
   * - C1
     - high
     - Codes 8, 16 and 24 are evenly spaced, so the slope depends only on the outer readings. A
       stale middle reading of +12.2 mV in place of +0.7 mV keeps a nominal slope, moves the
       fitted code from 15.5 to 12.8 and ships a part with -3.6 mV of offset.
     - The procedure also fails when the middle reading differs from the mean of the outer two
       by more than one nominal LSB.
     - tests/logic, a case with only the middle reading corrupted.
   * - C2
     - high
     - No bench of the plan runs the channel with the extracted core, so the binding rows could
       close on schematics while wiring capacitance on inn, tdp, tdn and the Miller node never
       reaches them.
     - The OTA and trim DAC become one core subcircuit with a schematic and an extracted version,
       and every binding row runs with the extracted one.
     - ``signoff run signoff/caycol.toml``, which runs every bench on the core drawn by
       layout/core.tcl and extracted (``[[cell]] core``); DRC and LVS of the core in
       ``signoff run signoff/core.toml``.
   * - C3
     - medium
     - Spans counted from the mid code cancel the systematic dark offset, so a corner with spans
       of 15.5 mV passes both rows while its dark level reaches only -17 to +14 mV.
     - Each span runs from zero dark offset (out = vref) to the dark level at code 0 or 31,
       signed towards that end.
     - trim bench (``span_low_mv``, ``span_high_mv``, with ``mid_offset_mv`` printed).
   * - C4
     - medium
     - A frame reset with rs low lets the follower's source float up; when rs rises for the read
       the follower takes charge from the floating photodiode, so Vsig drops by about 15 mV and
       a dark pixel reads as signal.
     - The row timing fixes the frame reset as the reset inside the previous read row, with rs
       high (rolling reset). A shutter reset with rs low is not supported, and the datasheet
       states the shift it gives.
     - benches/row.spice; every read bench resets with rs high. The rs-low shift (-61.7 mV at
       tt, extracted core, ``make shutter``) is stated in the datasheet.
   * - F1
     - high
     - Read noise at 85 C with the smallest capacitors: 321 uV at ss, 3.0 V, bcs passives and
       315.6 uV at tt, 3.3 V, 85 C with bcs capacitors, against 300 uV. The slow corners took wcs
       capacitors, the largest, which hid it. Term by term at ss_hot_bcs: OTA noise frozen at phr
       231 uV, column (follower and load, two samples) 136 uV, OTA noise frozen at phs 108 uV,
       island kTC 86 uV, S_in kTC 85 uV, hold 63 uV, slow noise 29 uV.
     - Fifth corner ss_hot_bcs. Cc of 1.3 pF with Gm raised in step (tail 26 uA, DAC units
       250 nA), which lowers every OTA term. The column term was half follower flicker noise, so
       the pixel follower is 3/0.9 um (six times the area). Cs is unchanged.
     - noise and read rows at all five corners; the noise bench prints each term.
   * - F2
     - high
     - At vdda = 3.6 V the eight clock-driver devices and the ten trim-inverter devices see
       3.6 V gate-source at L of 0.45 and 0.5 um, above the kit's 3.3 V rating.
     - The CDS clock drivers and the trim inverters run from vclk (3.0 to 3.3 V), and every device
       that can see more than 3.0 V gate-source is drawn at 0.6 um (NMOS) or 0.5 um (PMOS),
       the pixel's reset and select devices included.
     - ``make stress`` (stress bench, ff_cold): highest gate-source and drain-source voltage of
       each device group over a dark, a full and a saturated read.
   * - F3
     - high
     - The 31 DAC unit sinks and the DAC reference diode were 16 um long, and the pair, the
       second-stage devices and the tail were single fingers of 12.9 to 44 um, outside the HV
       model's valid range.
     - Fingers for wide devices and at most 10 um of length; the DAC units are single 0.4/10 um
       devices.
     - tests/test_circuits.py reads every circuit and fails on a device out of range, with a case
       file that holds one.
   * - F4
     - medium
     - CMRR and ground rejection were set by the feed of the degeneration diode, not the tail: an
       ideal feed raised CMRR at ss_hot from 75.3 to 87.0 dB, an ideal tail moved it 0.6 dB.
     - The feed is one 40/10 um PMOS in weak inversion at half the current (0.85 uA), which
       saturates in the 0.25 V it has at ss_hot.
     - OTA bench (``make ota``) with copies whose tail or feed is ideal; the figures are in
       doc/ota_design.md. The feed still moves CMRR by up to 2.6 dB at ss_hot_bcs, and the tail
       by under 0.1 dB, so this stays open in signoff/pending.
   * - F5
     - medium
     - The OTA design document quoted CMRR far above 100 dB from gm1 rds5, gave figures from
       decks that were not committed, and left the tail current, mirror W/L and tail W/L
       undetermined.
     - Every figure comes from a committed bench or make target, step 6 is corrected, equations
       are cited by section, and each step sets one quantity.
     - doc/ota_design.md; ``make ota`` and the stab bench.
   * - F6
     - medium
     - The ripple bench read only a full read, and the dark read is 0.4 dB worse at tt. Ripple
       on vpix passes with about 1 dB of rejection.
     - Dark and full reads, the worse judged. The datasheet states the vpix sensitivity.
     - ripple bench (``rejection_dark_db``, ``rejection_full_db``); ``make vpix-ripple``.
   * - F7
     - low
     - The next stage's load was a cap_cmim of 1.80 pF at ff_cold (bcs).
     - A 39 um cap_cmim square, above 2 pF at every corner (``w_next`` in benches/row.spice).
     - read, stab and core_stab benches.
   * - F8
     - medium
     - Island strays move the dark level by 3 to 4 mV per fF at the column, so 2 fF to phr_t
       leaves a span of 12.3 mV at ff_cold against spans of 19.4 mV.
     - Spans kept at 18 mV or more at every corner; the drawn CDS stage must give the island
       matched strays to both phases of each clock pair.
     - trim row at every corner.
   * - F9
     - low
     - The stab bench instantiated the blocks directly, so the wiring between OTA and DAC never
       reached the stability rows.
     - OTA and DAC form the core (circuits/core.spice), which the stab bench instantiates.
     - stab bench; core_stab bench of signoff/core.toml.
   * - F10
     - low
     - The ripple amplitude was typed in the deck and its post script, no test ran the offset
       bench's result path, signoff/pending held two notes that were not open items, and the
       noise hand check quoted stale figures.
     - One ``.param`` holds the amplitude, which the deck records beside each change; the notes
       moved to doc/design_notes.md; the hand check is refreshed.
     - tests/test_benches.py (amplitude, negative mean), tests/test_offset.py (stubbed simulator
       and the real trim tester).
   * - D1
     - high
     - A larger Cc at the same Gm stretches the amplify-phase time constant at ss_hot from 110 to
       142 ns and settling to about 1.53 us.
     - Gm grows with Cc (tail 26 uA, units 250 nA).
     - read row at ss_hot.
   * - D2
     - medium
     - A PMOS cascode feed goes triode in the 0.3 V it has at the three 3.0 V corners.
     - A single long PMOS in weak inversion (see F4).
     - OTA bench at ss_cold prints the feed's output resistance in place (``feed_mohm``).
   * - D3
     - medium
     - Adding the signed mean of the four ripple phases lets 0.9 mV of amplitude with a mean of
       -0.4 mV read 32 dB where the true worst is 23.7 dB.
     - The magnitude of the mean is added.
     - ripple error tests with a negative mean.
   * - D4
     - high
     - A saturated pixel turns the follower off, and the load pulls the column towards 0 V, so
       the select device sees 3.6 V gate to channel and S_in's NMOS up to vclk.
     - A clamp in col_load holds the column near 0.43 V, below the lowest level of a 0.5 V
       swing. The clamp needs a moment to catch a fast fall, and a saturated read clips out to
       0 V, so every device that still sees more than 3.0 V (the select device, S_in's and S_rst's
       NMOS, the S_rst dummy, the clock drivers) takes the rated length.
     - saturated read of the stress bench at ff_cold (``make stress``), figures in the datasheet.
   * - D5
     - medium
     - The plan put the nulling resistor near 2/gm8, and M8 names the degeneration diode, which
       would put the zero below the GBW.
     - The resistor is set near 2/gm of the second stage (9.4 kOhm).
     - stab rows.
   * - E1
     - medium
     - The pair (4 x 28/2 um) adds about 0.2 pF of input capacitance to the island, so the
       frozen-noise multiplier (Cs + Cp)/Cf is about 1.3 times Cs/Cf at bcs, not 1.07. A noise
       estimate with a fixed stray would read about 21% low on that term.
     - None needed in the design. The noise bench takes Cp from the measured noise gain of the
       amplify configuration, so the island capacitance is measured in place at every corner.
     - noise bench (``cp_ff``, 135 fF at ss_hot_bcs on the extracted core).
   * - E2
     - medium
     - The 9/1 um mirror at about 16.5 uA has gm near 0.93 to 0.98 Gm, so the excess noise factor
       falls by only about a fifth, and the hand total at ss_hot_bcs is about 295 uV.
     - Source resistors on the mirror were tried and dropped: 10 kOhm left the pair's drains
       0.34 V apart at ss_hot and CMRR fell to 40 dB (doc/design_notes.md). The row is held by
       the measured estimate, and the follower change takes the column term down.
     - noise row at all five corners, read on the extracted core.
   * - E3
     - low
     - The feed (23 to 31 MOhm in place at the ss corners) sits in parallel with the cascoded tail,
       so the feed rather than the tail limits common-mode and ground rejection at the hot corners.
     - A stack of two 40/10 um devices was tried and lost more to headroom than it gained (CMRR
       58 dB at ss_hot_bcs). The runs show the feed worth 2.6 dB of CMRR at the hot corners and
       neither feed nor tail worth more than 0.1 dB of ground rejection, so the pair's drain
       asymmetry sets what is left. Open: listed in signoff/pending with its figures.
     - OTA bench (``make ota``), ideal-tail and ideal-feed copies.
   * - E4
     - low
     - A 40/10 um PMOS of four fingers is about 43 um long; with well ties only at its ends, its
       middle lies about 22 um from a tie.
     - The core's PMOS rows have well-tie rails along their long sides.
     - kit DRC of the core; the layout PNG (doc/core_layout.png).
   * - E5
     - low
     - At the plan's assumed ff_cold Gm of 1.33 times typical, 250 nA units give a range of
       +-15.0 mV with no margin.
     - The Gm at ff_cold is measured (about 1.0 to 1.1 times typical), not assumed.
     - trim row at every corner on the extracted core (19.0 mV at ff_cold).
   * - G1
     - high
     - The trim DAC's PMOS switches saw 3.54 V gate-source at ff_cold while tdn rose towards vdda,
       and 3.43 V for 0.1 us in an ordinary full read at 3.6 V, against the kit's 3.3 V.
     - Low-side steering: NMOS switches (0 or vclk on their gates) steer each group into one of two
       sum nodes, and an NMOS cascode each carries a sum up to tdp or tdn, with vbt from a local
       stack.
     - stress row (stress_gate) at every corner; ``make crossings``.
   * - G2
     - high
     - Twice over-range light at ff, 3.6 V, 85 C clipped out at 0 V while tdn sat within 10 mV of
       vdda, so the second-stage PMOS held 3.51 V gate-drain for 5.6 us.
     - A PMOS clamp (xclamp) takes the mirror's current once tdn comes within about 0.4 V of vdda,
       so the second stage keeps gate-drain at or below 3.3 V with out at 0 V. No clamp on out was
       needed.
     - stress row with the over-range read; tdn_headroom_min_v printed by the stress bench.
   * - G3
     - high
     - vdda ramping before vclk forward-biased the S_rst PMOS and dummy wells (on vclk) by 1.2 to
       1.37 V for about 12 us, 0.5 to 0.8 mA a column into vclk.
     - Both wells are back on vdda, which is never below the island or out. S_rst is 12% wider for
       the body effect.
     - powerup rows (powerup_forward, powerup_second_row) at every corner, both orders.
   * - G4
     - medium
     - S_rst's PMOS at 5/0.4 um (under the rated 0.5 um) saw 3.31 V gate-drain after a saturated
       read.
     - S_rst's PMOS is 7.0/0.5 um.
     - stress row.
   * - G5
     - medium
     - CMRR was 72.0 dB at ss_hot_bcs and set by the pair's unequal drain voltages (tdn 34 to 38 mV
       above tdp); an ideal tail moved it by 0.02 dB.
     - NMOS cascodes on the pair with gates on vgdeg hold both pair drains at one level; the tail
       lost its cascode; one DAC unit always feeds tdp so the halves are equal at code 16; the
       second stage is 16/0.8 um so tdn sits within a few mV of tdp. Ground rejection still does
       not follow the tail (open, ota_cmrr_source).
     - OTA rows (ota_cmrr, ota_pair_drains, ota_tail_cmrr, ota_tail_ground, ota_feed_shift,
       ota_matched_shift) at every corner; doc/design_notes.md.
   * - G6
     - high
     - The written OTA procedure left sizes open and took the tail current from Gm; run on the
       Differential Amplifier lecture notes' design example it gave W3/L3 of 8.7 to 72 and W1/L1 of
       70 against 8 and 18.4.
     - scripts/ota_sizing.py sets one value at each step from the slew-rate, ICMR, gain and CMRR
       equations.
     - tests/test_ota_sizing.py (the notes' example, a moderate-inversion case and a specification
       that cannot be met).
   * - G7
     - medium
     - Cc's plate covered half of DAC groups 4 and 3 and a third of the vbu reference, and the
       triode degeneration devices sat side by side at a row end.
     - Cc sits off the unit array; the four triode halves are drawn A B B A with dummies.
     - LVS of the core, doc/core_layout.png, offset row.
   * - G8
     - medium
     - Comments beside the OTA's devices did not match the operating point (degeneration factor,
       bias currents, diode overdrive).
     - Comments in circuits/ota.spice state what the tt operating point shows.
     - reading against the OTA bench and an operating point at tt.
   * - G9
     - high
     - The datasheet gave -16.5 mV for a shutter reset where the bench gave -62.4 mV.
     - The shutter figure is rerun on this design (-61.7 mV at tt, extracted core) and stated
       under known limits; exposure control is later work.
     - shutter bench (``make shutter``).
   * - G10
     - medium
     - The dummy_phase fault moved the fitted S_rst step from -10.0 to -39.2 mV, but only a
       transistor row caught it.
     - A row on the fitted S_rst step (model_srst_step), with a fault entry on it.
     - model_fit bench; dummy_phase fault.
   * - G11
     - medium
     - The model was compared only where it was fitted, and its settling never.
     - A held-out read (code 31, and a 0.25 V swing) is compared in the model bench (model_heldout
       row), and the model's settling time is printed beside the transistors'.
     - model bench at every corner.
   * - G12
     - low
     - The logic bench looked for unknowns at five instants, and a trim_engine that reset to code 0
       passed it.
     - The logic bench takes the reset test's own failures and checks every clock edge.
     - logic bench; a case in tests/logic.
   * - G13
     - medium
     - Noise (282.65 uV) and reset margin (52.05 deg) at ss_hot_bcs sat close to their targets.
     - Targets kept through the OTA changes; the figures are in the README.
     - noise and stab rows.
   * - G14
     - low
     - The dark read after a saturated or a full row differed by 4 to 8 mV at the column; image lag
       was not stated.
     - The stress bench reads dark after the full and the saturated rows, and the datasheet states
       the lag.
     - stress bench.
   * - G15
     - medium
     - ``make read`` on a fresh clone stopped with SIGNOFF ERROR because the core's schematic is
       written by ``make layout``.
     - The read and plot targets build what they need.
     - a fresh clone.
   * - G16
     - low
     - The trim step per code had two undefined figures, the flow's RC corner was not stated, and
       this review had no entries for the model, trim_engine and flow.
     - One definition of the step, the RC corner stated, entries M1 to M3 below.
     - reading.
   * - G17
     - low
     - The stab bench's amplify-phase loop gain below 30 kHz read 20 to 25 dB under the OTA's gain
       times the feedback factor.
     - See the stab bench and the datasheet's loop-gain plot.
     - stab bench.
   * - G18
     - medium
     - The ripple row is judged at 100 kHz only, which is not the worst frequency (20.3 dB at 1
       MHz, tt).
     - Not built here: a ripple sweep is later work (signoff/pending, ripple_sweep).
     - none yet.
   * - N1
     - high
     - Freeing 0.45 V of feed headroom by lowering the degeneration diode's overdrive would put the
       triode devices in weak inversion.
     - The diode keeps its overdrive. With the tail no longer cascoded, the feed (about 190 MOhm at
       tt) lies two decades above the tail, so it needs no cascode: an ideal feed moves CMRR and
       ground rejection by under 0.2 dB.
     - ota_feed_shift row; INL row.
   * - N2
     - high
     - A second stage at the mirror's current density would tie the mirror's gm to it and raise
       noise to 310 to 320 uV.
     - The pair's drains are equalised by cascodes, and the mirror is unchanged.
     - noise row; ota_pair_drains row.
   * - N3
     - medium
     - The plan's CMRR = gm1 rds5 gives 74.6 dB for a 34 MOhm tail, two decades off the mirror-
       loaded term.
     - The mirror-loaded expression is used in scripts/ota_sizing.py, and the bench's copies
       decide.
     - OTA rows.
   * - N4
     - medium
     - An output clamp alone would have a window of only 0.29 to 0.32 V.
     - tdn is bounded instead, at least 0.3 V below vdda; no clamp on out.
     - stress row, tdn_headroom_min_v; INL row.
   * - N5
     - medium
     - The planned trim range at 1.33 times typical Gm is under the 18 mV span target.
     - Spans are measured at every corner; the S_rst dummy was resized for the larger S_rst.
     - trim rows.
   * - M1
     - medium
     - A first-order model fitted at two reads can hide a wrong slope or step.
     - The held-out read and the S_rst-step row (G10, G11) bound it.
     - model and model_fit benches.
   * - M2
     - medium
     - A trim engine that clamps an out-of-range code passes a part that trim cannot correct.
     - The engine fails the part; the trim_clamp fault checks it.
     - logic bench, trim_clamp fault.
   * - M3
     - low
     - A flow judged at global routing or at one library corner overstates slack.
     - Slack is read from the final reports at the slow and fast libraries with a 5% derate.
     - flow bench.
   * - V1
     - high
     - With vdda up and vclk down, the output clamp's vclk end becomes its source: voc, made from
       vdda, sits near 1 V, S_rst is closed, out sits near 2.5 V, and 0.15 to 0.25 mA a column
       flows into the unpowered vclk.
     - The clamp's drain is fed from vdda through an NMOS whose gate is vclk, so the path is open
       while vclk is down.
     - powerup bench (both orders); reading of circuits/cds_stage.spice.
   * - V2
     - medium
     - After an over-range read, S_rst closing at the row start drags the column about 0.17 V under
       the clamp level, which left the select device (gate 3.6 V) 10 mV inside its rating with the
       clamp at 0.48 V.
     - phr and phs close at 7.85 us, after rs falls, so the drag lands while no select gate is high
       (benches/row.spice, t_close). The clamp level stays at 0.48 V for S_in's sake.
     - stress row at every corner and at ff, 3.6 V, 85 C (``make crossings``).
   * - V3
     - medium
     - Pair cascodes gated from vgdeg left the pair only 46 mV over its saturation voltage at
       ss_hot (20/1 um cascodes), short of a 50 mV margin, and less on the heavier side of an
       unbalanced pair.
     - The cascodes are 20/0.5 um in four fingers, nearer weak inversion, which leaves the pair 118
       mV and the cascodes 93 mV over saturation at ss_hot (operating point, schematic).
     - OTA bench rows (ota_cmrr, Gm, A0) at every corner; INL row.
   * - V4
     - low
     - The vclk-gated feed of the output clamp would see 3.6 V from gate to drain while vdda is up
       at 3.6 V and vclk stays down.
     - A second NMOS above it, gated from a node about 1.9 V above vssa made on the clamp bias
       current, keeps the vclk-gated device under 1 V of gate-drain.
     - reading of circuits/cds_stage.spice; not simulated with vclk held down for 1 ms (power-up
       bench holds it 20 us).
   * - V5
     - low
     - settle_us is timed from the rst rise, so a 0.6 us pulse uses 0.6 us of the 1.5 us budget,
       and the continuous-light figure moves from 2.6 to 2.2 us.
     - The pulse is 0.5 us, which keeps the reset lag under 0.5 mV and the power-up second row
       under 0.4 mV while settle_us stays at 1.13 us at ss_hot (1.25 us with 0.6 us). The settling
       budget is the pulse plus the settling of the step at the rst fall.
     - read row at every corner (settle_us); light bench.

Photodiode junction change
--------------------------

The plan gave the photodiode bench model as the kit's dantenna of 25 um2. Simulated at 2.25 V of
reverse bias it leaks 213 pA at 27 C and 720 pA at 85 C, from a soft breakdown that ngspice applies
over the whole reverse range, and it ramps the reset sample as in R1. The junction is now the n+
to substrate junction of an off HV NMOS with the same area, whose model gives 15 fA at 27 C and the
same 16 fF. A fresh review of this change found R11 and R12 and nothing else.
