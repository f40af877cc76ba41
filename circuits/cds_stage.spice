.subckt cds_stage col inn out phr phs vbn vclk vdda vssa
* CLOCK DRIVERS
* each phase is buffered twice so that the NMOS and PMOS gates of its switch see edges of equal
* strength; the first inverter gives the PMOS gate, the second the NMOS gate. The drivers run
* from vclk in their own well, and take the rated lengths because vclk reaches 3.3 V.
xphr_p1 phr_b phr vclk vclk sg13_hv_pmos w=3.0u l=0.5u  ; drives the 7 um S_rst PMOS, and holds phr_b at its rail within 2 ns of an edge
xphr_n1 phr_b phr vssa vssa sg13_hv_nmos w=3.6u l=0.6u
xphr_p2 phr_t phr_b vclk vclk sg13_hv_pmos w=3.0u l=0.5u  ; drives the S_rst dummy as well
xphr_n2 phr_t phr_b vssa vssa sg13_hv_nmos w=1.5u l=0.6u
xphs_p1 phs_b phs vclk vclk sg13_hv_pmos w=2.0u l=0.5u
xphs_n1 phs_b phs vssa vssa sg13_hv_nmos w=2.4u l=0.6u
xphs_p2 phs_t phs_b vclk vclk sg13_hv_pmos w=2.0u l=0.5u
xphs_n2 phs_t phs_b vssa vssa sg13_hv_nmos w=1.2u l=0.6u

* POWER-UP LEAKERS
* With vdda up and vclk still down, the S_rst, dummy and S_in PMOS gates are lifted through their
* capacitance to the vdda wells, and the drivers' drains would forward-bias their vclk wells. A
* copy of vbn, which comes up with vdda, sinks about 0.1 uA from each driver output to hold them
* down. In normal reads the drivers carry it without a visible level change.
xleak_phr_b phr_b vbn vssa vssa sg13_hv_nmos w=0.3u l=10u
xleak_phr_t phr_t vbn vssa vssa sg13_hv_nmos w=0.3u l=10u
xleak_phs_b phs_b vbn vssa vssa sg13_hv_nmos w=0.3u l=10u

* S_IN
* the column runs 0.6 to 1.3 V, so the NMOS half carries the switch; the PMOS half only trims
* the channel charge that changes with the column level. The NMOS half sees up to 3.2 V gate-source
* when a saturated read drags the column below the clamp, so it takes the rated 0.6 um at the gate
* area of 1.0/0.45, which keeps its channel charge.
xsin_n col phs_t left vssa sg13_hv_nmos w=0.75u l=0.6u
xsin_p col phs_b left vdda sg13_hv_pmos w=1.0u l=0.4u

* S_RST
* at vref = 2.5 V the NMOS half has under 1 V of drive, so S_rst is in effect a PMOS switch; it is
* sized for under 1.5 kOhm at ss_cold because it sits inside the reset-phase loop. Its well and
* the dummy's sit on vdda, which is never below the island or out, so no power-up order can forward
* bias them; the well junction on the island passes about 0.1 mV of 20 mV vdda ripple to the column.
xsrst_p inn phr_b out vdda sg13_hv_pmos w=7.0u l=0.5u  ; rated length, and 12% more width for the body effect of the vdda well
xsrst_n inn phr_t out vssa sg13_hv_nmos w=0.75u l=0.6u  ; rated length, 3.3 V gate-source when a clipped output resets; gate area of 1.0/0.45

* PMOS dummy on the island, turned on as S_rst opens. Its width was set by the trim bench so that
* it cancels the S_rst charge, the NMOS half's and the S_in pedestal together; the usual half-size
* dummy left several mV at the column and cost trim range. It sees 3.2 V gate-source after a
* saturated read, so it takes the rated 0.5 um.
xdummy inn phr_t inn vdda sg13_hv_pmos w=2.5u l=0.5u

* OUTPUT CLAMP
* An over-range read clips out towards 0 V, where the second-stage PMOS would hold more than 3.3 V
* drain-source as the loop recovers, and S_rst's closing drags the island and Cs far below the
* column. An NMOS follower fed through a vclk-gated switch holds out near 0.25 V. Its gate is one
* high-overdrive NMOS drop above vssa, so the follower tracks the NMOS threshold and draws under 1%
* of the second stage's current at the 0.5 V floor and 85 C (INL bench, clamp_at_floor_na).
xoc_sink oc_p vbn vssa vssa sg13_hv_nmos w=0.3u l=4u  ; about 0.35 uA
xoc_pdiode oc_p oc_p vdda vdda sg13_hv_pmos w=1u l=2u  ; on vdda, so the bias is up whenever the OTA is
xoc_psrc oc_top oc_p vdda vdda sg13_hv_pmos w=0.5u l=2u  ; about 0.17 uA
xoc_stack oc_top oc_top voc vssa sg13_hv_nmos w=0.3u l=8u  ; puts oc_top near 1.9 V on the same current
xoc_diode voc voc oc_low vssa sg13_hv_nmos w=0.3u l=9u  ; with xoc_diode2 one 0.3/18 um diode, about 0.37 V overdrive
xoc_diode2 oc_low voc vssa vssa sg13_hv_nmos w=0.3u l=9u
xoc_top vdda oc_top oc_mid vssa sg13_hv_nmos w=4u l=0.6u  ; keeps the vclk-gated switch under 1 V of gate-drain while vclk is down
xoc_gate oc_mid vclk oc_feed vssa sg13_hv_nmos w=4u l=0.6u  ; feeds the clamp only while vclk is up, so the clamp cannot back-feed an unpowered vclk
xoclamp oc_feed voc out vssa sg13_hv_nmos w=20u l=1u ng=2
xoc_hold vssa voc vssa vssa sg13_hv_nmos w=10u l=10u  ; gate capacitance that holds voc against the clamp's own coupling while the rails come up

* CAPACITORS
* 250 fF unit, 12.88 um square at 1.5 fF/um2 plus fringe; top plates on the island, bottom plates on
* the driven nodes
xcs1 inn left cap_cmim w=12.88u l=12.88u
xcs2 inn left cap_cmim w=12.88u l=12.88u
xcs3 inn left cap_cmim w=12.88u l=12.88u
xcs4 inn left cap_cmim w=12.88u l=12.88u
xcf inn out cap_cmim w=12.88u l=12.88u

* WIRING
* bottom plate to substrate about 0.01 fF/um2 under each 166 um2 unit; island and output straps
* about 30 um and 50 um of Metal2 at 0.1 fF/um
xwire_left left vssa cparasitic c=8f
xwire_cf out vssa cparasitic c=2f
xwire_inn inn vssa cparasitic c=3f
xwire_out out vssa cparasitic c=5f
xwire_phr phr_b vssa cparasitic c=2f
xwire_phrt phr_t vssa cparasitic c=2f
xwire_phs phs_b vssa cparasitic c=2f
xwire_phst phs_t vssa cparasitic c=2f
.ends cds_stage
