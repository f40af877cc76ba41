.subckt ota inp inn out tdp tdn ibias vbn vbc vdda vssa

* BIAS
* A plain diode takes ibias. A cascoded diode here leaves the ibias node undriven while vbc is
* low, and the operating point then fails at ss_cold.
xbias ibias vbn vssa vssa sg13_hv_nmos w=3u l=2u  ; 5 uA at about 0.2 V overdrive, unit for every vbn mirror
xbias_link ibias vbn vssa rppd w=2u l=4u  ; 0.5 kOhm without DC current, short because a long narrow rppd stalls the operating point
xpbias_sink vbp vbn vssa vssa sg13_hv_nmos w=1.2u l=2u  ; 2.2 uA, left without a cascode so that no zero-current state exists
xpbias vbp vbp vdda vdda sg13_hv_pmos w=10u l=1u  ; moderate inversion, so the sources below saturate within 0.2 V
xcas_src vbc vbp vdda vdda sg13_hv_pmos w=7.5u l=1u  ; 1.7 uA
xcas_diode vbc vbc vssa vssa sg13_hv_nmos w=0.5u l=5u  ; puts the mirrors' drains about 0.1 V above saturation

* DEGENERATION BIAS
* The degeneration gates sit one diode drop above the tail, so the triode devices see the same
* gate drive as this diode at every corner and supply ripple never reaches them.
xdeg_src vgdeg vbp vdda vdda sg13_hv_pmos w=7.5u l=1u  ; 1.7 uA from ibias, keeps 0.29 V at ss and 3.0 V
xdeg_ref vgdeg vgdeg tail vssa sg13_hv_nmos w=1.6u l=5u  ; 0.35 V overdrive at 1.7 uA

* INPUT PAIR
xin_n tdp inn s1 vssa sg13_hv_nmos w=44u l=2u  ; gm near 150 uS at 10 uA, long for output resistance
xin_p tdn inp s2 vssa sg13_hv_nmos w=44u l=2u
xdeg_n s1 vgdeg tail vssa sg13_hv_nmos w=4.4u l=1u  ; 7.3 kOhm small-signal at 60 mV, sets Gm to 63 uS
xdeg_p s2 vgdeg tail vssa sg13_hv_nmos w=4.4u l=1u
xtail_cas tail vbc tail_x vssa sg13_hv_nmos w=12.9u l=1u  ; same current density as the bias cascodes
xtail tail_x vbn vssa vssa sg13_hv_nmos w=12.9u l=2u  ; 4.3 times the ibias diode, 19 uA for the pair and 1.7 uA for the degeneration diode

* MIRROR LOAD
xload_d tdp tdp vdda vdda sg13_hv_pmos w=7u l=1u  ; gm below 1.2 Gm for the noise budget
xload tdn tdp vdda vdda sg13_hv_pmos w=7u l=1u

* SECOND STAGE
xout out tdn vdda vdda sg13_hv_pmos w=20u l=0.8u  ; VSG near the mirror's so that the pair's drains match
xsink out vbn vssa vssa sg13_hv_nmos w=22u l=2u  ; 40 uA, slews 2 pF plus Cc at 13 V/us

* COMPENSATION
xnull tdn comp vssa rppd w=1u l=36u  ; 9.4 kOhm, near 2/gm of the second stage
xcomp comp out cap_cmim w=25.7u l=25.7u  ; 1.0 pF for 10 MHz at Gm 63 uS

* WIRING
* Pair and tail straps are about 20 um of Metal1 at 0.1 fF/um. The Cc bottom plate adds about
* 0.01 fF/um2 over 660 um2 to the output strap.
xw_s1 s1 vssa cparasitic c=2f
xw_s2 s2 vssa cparasitic c=2f
xw_tail tail vssa cparasitic c=3f
xw_tail_x tail_x vssa cparasitic c=1f
xw_vgdeg vgdeg vssa cparasitic c=3f
xw_vbp vbp vssa cparasitic c=3f
xw_comp comp vssa cparasitic c=2f
xw_out out vssa cparasitic c=8f

.ends ota
