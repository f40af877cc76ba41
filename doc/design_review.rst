Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification and the
plan. Each finding below was shown with a concrete failing case. The table keeps the case, its
severity, the fix now in the design, and the test or run that covers it. Findings R11 and R12 come
from the review of one later change (the photodiode junction, see below), and C1 to C4 from a
second review of the plan.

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
       0.65 nA the column ramps 111 mV through the reset sample and settling reads 2.76 us (light
       bench, tt, schematic).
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
     - Waits for the model. The model bench is on the pending list.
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
     - Not built yet. The rule and the case are on the pending list (``extracted_core``).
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
     - benches/row.spice; every read bench resets with rs high. The rs-low shift was run once
       outside CI and is stated in the datasheet.

Photodiode junction change
--------------------------

The plan gave the photodiode bench model as the kit's dantenna of 25 um2. Simulated at 2.25 V of
reverse bias it leaks 213 pA at 27 C and 720 pA at 85 C, from a soft breakdown that ngspice applies
over the whole reverse range, and it ramps the reset sample as in R1. The junction is now the n+
to substrate junction of an off HV NMOS with the same area, whose model gives 15 fA at 27 C and the
same 16 fF. A fresh review of this change found R11 and R12 and nothing else.
