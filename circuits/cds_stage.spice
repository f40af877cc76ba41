.subckt cds_stage col inn out phr phs vclk vdda vssa
* CLOCK DRIVERS
* each phase is buffered twice so that the NMOS and PMOS gates of its switch see edges of equal
* strength; the first inverter gives the PMOS gate, the second the NMOS gate. The drivers run
* from vclk in their own well, and take the rated lengths because vclk reaches 3.3 V.
xphr_p1 phr_b phr vclk vclk sg13_hv_pmos w=1.0u l=0.5u
xphr_n1 phr_b phr vssa vssa sg13_hv_nmos w=0.6u l=0.6u
xphr_p2 phr_t phr_b vclk vclk sg13_hv_pmos w=2.0u l=0.5u  ; drives the S_rst dummy as well
xphr_n2 phr_t phr_b vssa vssa sg13_hv_nmos w=1.0u l=0.6u
xphs_p1 phs_b phs vclk vclk sg13_hv_pmos w=1.0u l=0.5u
xphs_n1 phs_b phs vssa vssa sg13_hv_nmos w=0.6u l=0.6u
xphs_p2 phs_t phs_b vclk vclk sg13_hv_pmos w=1.0u l=0.5u
xphs_n2 phs_t phs_b vssa vssa sg13_hv_nmos w=0.6u l=0.6u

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
* the dummy's sit on vclk, not vdda, because their junctions on the island would otherwise pass
* vdda ripple to Cf (0.1 mV at the column for 20 mV). The island never rises above vclk, and out
* does so only in overload, by less than a diode drop.
xsrst_p inn phr_b out vclk sg13_hv_pmos w=5.0u l=0.4u
xsrst_n inn phr_t out vssa sg13_hv_nmos w=0.75u l=0.6u  ; rated length, 3.3 V gate-source when a clipped output resets; gate area of 1.0/0.45

* PMOS dummy on the island, turned on as S_rst opens. Its width was set by the trim bench so that
* it cancels the S_rst charge, the NMOS half's and the S_in pedestal together; the usual half-size
* dummy (2.5 um) left +5 mV at the column and cost 5 mV of trim range. It sees 3.2 V gate-source
* after a saturated read, so it takes the rated 0.5 um at the gate area of 1.2/0.4.
xdummy inn phr_t inn vclk sg13_hv_pmos w=0.96u l=0.5u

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
