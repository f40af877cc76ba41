.subckt ota inp inn out tdp tdn ibias vbn vbc vdda vssa

* BIAS
* A plain diode takes ibias. A cascoded diode here leaves the ibias node undriven while vbc is
* low, and the operating point then fails at ss_cold.
xbias ibias vbn vssa vssa sg13_hv_nmos w=3u l=2u  ; 5 uA at 0.27 V overdrive, unit for every vbn mirror
xbias_link ibias vbn vssa rppd w=2u l=4u  ; 0.5 kOhm without DC current, short because a long narrow rppd stalls the operating point
xpbias_sink vbp vbn vssa vssa sg13_hv_nmos w=0.5u l=2u  ; 1.22 uA, left without a cascode so that no zero-current state exists
xpbias vbp vbp vdda vdda sg13_hv_pmos w=40u l=10u ng=4  ; weak inversion, saturated within 0.15 V
xcas_src vbc vbp vdda vdda sg13_hv_pmos w=40u l=10u ng=4  ; 1.22 uA
xcas_diode vbc vbc vssa vssa sg13_hv_nmos w=0.3u l=6u  ; vbc 1.28 V, the DAC reference and column load cascodes about 0.1 V above saturation

* DEGENERATION BIAS
* The degeneration gates sit one diode drop above the tail, so the triode devices see the same
* gate drive as this diode at every corner and supply ripple never reaches them. The feed has
* only 0.2 to 0.3 V at vdda = 3.0 V, where a cascode does not fit. It is one long, wide device in
* weak inversion (about 190 MOhm in place at tt), two decades above the tail, so the common-mode
* current that it lets through is lost beside the tail's.
xdeg_src vgdeg vbp vdda vdda sg13_hv_pmos w=40u l=10u ng=4  ; 1.22 uA, matched to xpbias
xdeg_ref vgdeg vgdeg tail vssa sg13_hv_nmos w=0.8u l=5u  ; 0.44 V overdrive at 1.22 uA

* INPUT PAIR
* each side is two halves of a cross-quad
xin_n1 d1 inn s1 vssa sg13_hv_nmos w=28u l=2u ng=4  ; 95 uS each half at 6.3 uA, twice the triode conductance on a side is 2.7 times its gm
xin_n2 d1 inn s1 vssa sg13_hv_nmos w=28u l=2u ng=4
xin_p1 d2 inp s2 vssa sg13_hv_nmos w=28u l=2u ng=4
xin_p2 d2 inp s2 vssa sg13_hv_nmos w=28u l=2u ng=4
xdeg_n1 s1 vgdeg tail vssa sg13_hv_nmos w=2.8u l=1u  ; triode at 45 mV, 127 uS each, Gm 96 uS at tt (OTA bench); drawn A B B A with the other side
xdeg_n2 s1 vgdeg tail vssa sg13_hv_nmos w=2.8u l=1u
xdeg_p1 s2 vgdeg tail vssa sg13_hv_nmos w=2.8u l=1u
xdeg_p2 s2 vgdeg tail vssa sg13_hv_nmos w=2.8u l=1u
xtail tail vbn vssa vssa sg13_hv_nmos w=15.6u l=2u ng=2  ; 26.6 uA, the ibias diode's length so that it copies it by W/L; no cascode, so its 1.2 MOhm sets CMRR

* PAIR CASCODES
* Gates on vgdeg, which follows the tail, so the pair's drains follow its sources and sit at one
* level whatever tdp and tdn do. Short and wide, near weak inversion, so the pair keeps 0.12 V
* over its saturation voltage at ss_hot.
xpair_cas_n tdp vgdeg d1 vssa sg13_hv_nmos w=20u l=0.5u ng=4
xpair_cas_p tdn vgdeg d2 vssa sg13_hv_nmos w=20u l=0.5u ng=4

* MIRROR LOAD
xload_d tdp tdp vdda vdda sg13_hv_pmos w=9u l=1u  ; 17 uA, the pair's half and the 16 units fed to tdp; gm 92 uS, under Gm
xload tdn tdp vdda vdda sg13_hv_pmos w=9u l=1u

* SECOND STAGE
xout out tdn vdda vdda sg13_hv_pmos w=16u l=0.8u ng=2  ; 38.5 uA at the mirror's VSG, so tdn sits within a few mV of tdp
xsink out vbn vssa vssa sg13_hv_nmos w=22u l=2u ng=4  ; 38.5 uA, slews 2 pF plus Cc at 11 V/us

* OVERLOAD CLAMP
* An input overload drives tdn up to vdda while out sits at 0 V, which puts more than 3.3 V from
* gate to drain on xout. xclamp takes the mirror's current once tdn comes within about 0.4 V of
* vdda; vbl sits one high-overdrive PMOS drop below vdda, so the clamp tracks the PMOS threshold.
xbl_src vbl vbl vdda vdda sg13_hv_pmos w=0.3u l=4u  ; 1.41 V VSG at 0.73 uA
xbl_sink vbl vbn vssa vssa sg13_hv_nmos w=0.3u l=2u  ; 0.73 uA
xclamp vssa vbl tdn vdda sg13_hv_pmos w=10u l=0.5u  ; 0.2 pA at 0.42 V VSG in normal reads

* COMPENSATION
xnull tdn comp vssa rppd w=1u l=36u  ; 9.4 kOhm, near 2/gm of the second stage
xcomp comp out cap_cmim w=29.4u l=29.4u  ; 1.3 pF, near 12 MHz unity gain at Gm 96 uS
.ends ota
