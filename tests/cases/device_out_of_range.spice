* Every device is inside the HV model's range except xshort, an NMOS at the PMOS minimum length.
.subckt range_case a b c vdd vss
xpair a b c vss sg13_hv_nmos w=44u l=2u ng=8  ; 5.5 um fingers
xmirror a a vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xlong b b vss vss sg13_hv_nmos w=10u l=10u
xsplit c a vdd vdd sg13_hv_pmos
+ w=2e-6
+ l=450n ng=1
xshort c b vss vss sg13_hv_nmos w=2u l=0.4u
xres a b rppd w=0.5u l=40u
xcap a b cap_cmim w=30u l=30u
.ends range_case
