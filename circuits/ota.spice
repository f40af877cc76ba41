.subckt ota inp inn out tdp tdn ibias vbn vbc vdda vssa

* BIAS
* A plain diode takes ibias. A cascoded diode here leaves the ibias node undriven while vbc is
* low, and the operating point then fails at ss_cold.
xbias ibias vbn vssa vssa sg13_hv_nmos w=3u l=2u  ; 5 uA at about 0.2 V overdrive, unit for every vbn mirror
xbias_link ibias vbn vssa rppd w=2u l=4u  ; 0.5 kOhm without DC current, short because a long narrow rppd stalls the operating point
xpbias_sink vbp vbn vssa vssa sg13_hv_nmos w=0.5u l=2u  ; 0.85 uA, left without a cascode so that no zero-current state exists
xpbias vbp vbp vdda vdda sg13_hv_pmos w=40u l=10u ng=4  ; weak inversion, so its copies saturate within 0.15 V
xcas_src vbc vbp vdda vdda sg13_hv_pmos w=40u l=10u ng=4  ; 0.85 uA
xcas_diode vbc vbc vssa vssa sg13_hv_nmos w=0.3u l=6u  ; 0.85 uA, puts the mirrors' drains about 0.1 V above saturation

* DEGENERATION BIAS
* The degeneration gates sit one diode drop above the tail, so the triode devices see the same
* gate drive as this diode at every corner and supply ripple never reaches them. The feed has
* only 0.25 to 0.3 V at vdda = 3.0 V, where a cascode does not fit. Any current that it lets
* through with the common mode moves the pair, so it is one long, wide device in weak inversion at
* half the first cut's current, which saturates within 0.15 V.
xdeg_src vgdeg vbp vdda vdda sg13_hv_pmos w=40u l=10u ng=4  ; 0.85 uA, matched to xpbias
xdeg_ref vgdeg vgdeg tail vssa sg13_hv_nmos w=0.8u l=5u  ; 0.35 V overdrive at 0.85 uA

* INPUT PAIR
* each side is two halves of a cross-quad
xin_n1 tdp inn s1 vssa sg13_hv_nmos w=28u l=2u ng=4  ; wide, so its gm stands well above the triode conductance; long for output resistance
xin_n2 tdp inn s1 vssa sg13_hv_nmos w=28u l=2u ng=4
xin_p1 tdn inp s2 vssa sg13_hv_nmos w=28u l=2u ng=4
xin_p2 tdn inp s2 vssa sg13_hv_nmos w=28u l=2u ng=4
xdeg_n s1 vgdeg tail vssa sg13_hv_nmos w=5.6u l=1u  ; triode, sets Gm near 97 uS at tt (OTA bench)
xdeg_p s2 vgdeg tail vssa sg13_hv_nmos w=5.6u l=1u
xtail_cas tail vbc tail_x vssa sg13_hv_nmos w=15.6u l=1u ng=2  ; same current density as the bias cascodes
xtail tail_x vbn vssa vssa sg13_hv_nmos w=15.6u l=2u ng=2  ; 5.2 times the ibias diode, 25 uA for the pair and 0.85 uA for the degeneration diode

* MIRROR LOAD
xload_d tdp tdp vdda vdda sg13_hv_pmos w=9u l=1u  ; VSG matches the second stage's, so the pair's drains sit together
xload tdn tdp vdda vdda sg13_hv_pmos w=9u l=1u

* SECOND STAGE
xout out tdn vdda vdda sg13_hv_pmos w=20u l=0.8u ng=2  ; VSG near the mirror's so that the pair's drains stay close
xsink out vbn vssa vssa sg13_hv_nmos w=22u l=2u ng=4  ; 37 uA, slews 2 pF plus Cc at 11 V/us

* COMPENSATION
xnull tdn comp vssa rppd w=1u l=36u  ; 9.4 kOhm, near 2/gm of the second stage
xcomp comp out cap_cmim w=29.4u l=29.4u  ; 1.3 pF, near 12 MHz unity gain at Gm 97 uS
.ends ota
