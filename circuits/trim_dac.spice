* BINARY GROUPS
* every unit is its own instance, so each draws its own mismatch. The units need no cascode,
* because the group nodes sit one switch drop below tdp or tdn, which differ by under 0.2 V.
.subckt trim_units1 drain vbu vssa
xunit drain vbu vssa vssa sg13_hv_nmos w=0.4u l=10u  ; 250 nA at about 0.4 V overdrive, for low noise and mismatch
.ends trim_units1
.subckt trim_units2 drain vbu vssa
xa drain vbu vssa trim_units1
xb drain vbu vssa trim_units1
.ends trim_units2
.subckt trim_units4 drain vbu vssa
xa drain vbu vssa trim_units2
xb drain vbu vssa trim_units2
.ends trim_units4
.subckt trim_units8 drain vbu vssa
xa drain vbu vssa trim_units4
xb drain vbu vssa trim_units4
.ends trim_units8
.subckt trim_units16 drain vbu vssa
xa drain vbu vssa trim_units8
xb drain vbu vssa trim_units8
.ends trim_units16

* STEERING
* A set bit steers its group to tdn, which pulls the second-stage gate down and raises out.
* PMOS switches, because tdp and tdn sit one VSG below vdda at every corner.
.subckt trim_steer bit group tdp tdn vclk vdda vssa
xinv_p bit_b bit vclk vclk sg13_hv_pmos w=1u l=0.5u  ; static, so small, at the rated length for vclk
xinv_n bit_b bit vssa vssa sg13_hv_nmos w=0.6u l=0.6u
xsw_n tdn bit_b group vdda sg13_hv_pmos w=1u l=0.5u  ; small, to keep tdp and tdn light
xsw_p tdp bit group vdda sg13_hv_pmos w=1u l=0.5u
.ends trim_steer

.subckt trim_dac trim4 trim3 trim2 trim1 trim0 vbn vbc tdp tdn vclk vdda vssa

* UNIT REFERENCE
* vbn runs the channel's mirrors near 0.2 V of overdrive. The units need far more, so a local
* copy of ibias is turned into vbu by six units in parallel, which sit in the unit array.
xref_cas ref_p vbc ref_mid vssa sg13_hv_nmos w=0.9u l=1u  ; same current density as the channel's cascodes
xref_sink ref_mid vbn vssa vssa sg13_hv_nmos w=0.9u l=2u  ; 1.5 uA, six units' worth
xref_pdiode ref_p ref_p vdda vdda sg13_hv_pmos w=2u l=2u
xref_psrc vbu ref_p vdda vdda sg13_hv_pmos w=2u l=2u
xref_diode1 vbu vbu vssa trim_units2
xref_diode2 vbu vbu vssa trim_units4

* GROUPS
xsteer4 trim4 group4 tdp tdn vclk vdda vssa trim_steer
xunits4 group4 vbu vssa trim_units16
xsteer3 trim3 group3 tdp tdn vclk vdda vssa trim_steer
xunits3 group3 vbu vssa trim_units8
xsteer2 trim2 group2 tdp tdn vclk vdda vssa trim_steer
xunits2 group2 vbu vssa trim_units4
xsteer1 trim1 group1 tdp tdn vclk vdda vssa trim_steer
xunits1 group1 vbu vssa trim_units2
xsteer0 trim0 group0 tdp tdn vclk vdda vssa trim_steer
xunits0 group0 vbu vssa trim_units1
.ends trim_dac
