* BINARY GROUPS
* every unit is its own instance, so each draws its own mismatch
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
* A set bit steers its group into sumn, which the cascode carries to tdn; this pulls the
* second-stage gate down and raises out. The switches sit below the cascodes, so their gates see
* at most vclk from a source near 1 V.
.subckt trim_steer bit group sump sumn vclk vssa
xinv_p bit_b bit vclk vclk sg13_hv_pmos w=1u l=0.5u  ; static, so small, at the rated length for vclk
xinv_n bit_b bit vssa vssa sg13_hv_nmos w=0.6u l=0.6u
xsw_n group bit sumn vssa sg13_hv_nmos w=0.6u l=0.6u  ; rated length, under 20 mV at 4 uA
xsw_p group bit_b sump vssa sg13_hv_nmos w=0.6u l=0.6u
xbit_hold vssa bit_b vssa vssa sg13_hv_nmos w=2u l=2u  ; gate capacitance, so vdda coming up before vclk cannot lift bit_b over the inverter's vclk well through the switch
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

* CASCODE BIAS
* vbt is a unit-array diode plus a copy of the cascodes, so the sum nodes sit near vbu and the
* units keep about 0.6 V of drain-source over corners
xbt_psrc vbt ref_p vdda vdda sg13_hv_pmos w=1u l=2u  ; 0.75 uA
xbt_cas vbt vbt bt_mid vssa sg13_hv_nmos w=0.4u l=1u  ; the cascodes' density at 0.75 uA
xbt_diode bt_mid bt_mid vssa vssa sg13_hv_nmos w=0.5u l=4u
xbt_cap vbt vssa cap_cmim w=10u l=10u  ; 0.15 pF, so vclk coming up before vdda cannot lift vbt over the vdda well of xbt_psrc

* CASCODES
xcas_p tdp vbt sump vssa sg13_hv_nmos w=2u l=1u  ; up to 7.75 uA
xcas_n tdn vbt sumn vssa sg13_hv_nmos w=2u l=1u

* GROUPS
* One unit always feeds sump, so code k puts 32 - k units on tdp and k on tdn. The halves then
* carry equal currents at the mid code 16, and the pair runs balanced there.
xunits_mid sump vbu vssa trim_units1
xsteer4 trim4 group4 sump sumn vclk vssa trim_steer
xunits4 group4 vbu vssa trim_units16
xsteer3 trim3 group3 sump sumn vclk vssa trim_steer
xunits3 group3 vbu vssa trim_units8
xsteer2 trim2 group2 sump sumn vclk vssa trim_steer
xunits2 group2 vbu vssa trim_units4
xsteer1 trim1 group1 sump sumn vclk vssa trim_steer
xunits1 group1 vbu vssa trim_units2
xsteer0 trim0 group0 sump sumn vclk vssa trim_steer
xunits0 group0 vbu vssa trim_units1
.ends trim_dac
