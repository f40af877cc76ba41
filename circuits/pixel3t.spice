.subckt pixel3t rs rst pd col vpix vssa
* RESET
* hard reset: vrow 3.6 V gives 1.3 V of drive above a 2.3 V drain, and a narrow device keeps the
* rst feedthrough onto pd small. A saturated pd puts up to 3.6 V across its gate, so it takes the
* rated length.
xreset vpix rst pd vssa sg13_hv_nmos w=0.6u l=0.6u

* SOURCE FOLLOWER
xfollow vpix pd mid vssa sg13_hv_nmos w=3.0u l=0.9u  ; six times the minimum area, for its flicker noise at the column
xselect mid rs col vssa sg13_hv_nmos w=1.4u l=0.6u   ; 3.6 V gate at the rated length, drop under 50 mV at 5 uA

* WIRING
* mid is a short Metal1 strap inside the pixel, about 5 um at 0.1 fF/um
xwire_mid mid vssa cparasitic c=0.5f
.ends pixel3t
