* UNIT SINK
.subckt trim_unit drain vbu vbc vssa
xcas drain vbc mid vssa sg13_hv_nmos w=2u l=1u  ; weak inversion, holds mid near 0.5 V, above the sink's saturation
xsink mid vbu vssa vssa sg13_hv_nmos w=0.4u l=16u  ; 180 nA at gm/Id near 4.7, for low noise and mismatch
xw_mid mid vssa cparasitic c=0.5f
.ends trim_unit

* BINARY GROUPS
* every unit is its own instance, so each draws its own mismatch
.subckt trim_units2 drain vbu vbc vssa
xa drain vbu vbc vssa trim_unit
xb drain vbu vbc vssa trim_unit
.ends trim_units2
.subckt trim_units4 drain vbu vbc vssa
xa drain vbu vbc vssa trim_units2
xb drain vbu vbc vssa trim_units2
.ends trim_units4
.subckt trim_units8 drain vbu vbc vssa
xa drain vbu vbc vssa trim_units4
xb drain vbu vbc vssa trim_units4
.ends trim_units8
.subckt trim_units16 drain vbu vbc vssa
xa drain vbu vbc vssa trim_units8
xb drain vbu vbc vssa trim_units8
.ends trim_units16

* STEERING
* A set bit steers its group to tdn, which pulls the second-stage gate down and raises out.
* PMOS switches, because tdp and tdn sit one VSG below vdda at every corner.
.subckt trim_steer bit group tdp tdn vclk vdda vssa
xinv_p bit_b bit vclk vclk sg13_hv_pmos w=1u l=0.5u  ; static, so small, at the rated length for vclk
xinv_n bit_b bit vssa vssa sg13_hv_nmos w=0.6u l=0.6u
xsw_n tdn bit_b group vdda sg13_hv_pmos w=1u l=0.5u  ; small, to keep tdp and tdn light
xsw_p tdp bit group vdda sg13_hv_pmos w=1u l=0.5u
xw_bit_b bit_b vssa cparasitic c=1f
.ends trim_steer

.subckt trim_dac trim4 trim3 trim2 trim1 trim0 vbn vbc tdp tdn vclk vdda vssa

* UNIT REFERENCE
* vbn runs the channel's mirrors near 0.2 V of overdrive. The units need far more, so a local
* 1.4 uA copy is turned into vbu by a long diode.
xref_cas ref_p vbc ref_mid vssa sg13_hv_nmos w=0.72u l=1u  ; same current density as the channel's cascodes
xref_sink ref_mid vbn vssa vssa sg13_hv_nmos w=0.72u l=2u  ; 0.24 of ibias, 1.4 uA with its narrow width
xref_pdiode ref_p ref_p vdda vdda sg13_hv_pmos w=2u l=2u
xref_psrc vbu ref_p vdda vdda sg13_hv_pmos w=2u l=2u
xref_ndiode vbu vbu vssa vssa sg13_hv_nmos w=2.6u l=16u  ; 6.5 units wide, trimmed so that each unit takes 180 nA

* GROUPS
xsteer4 trim4 group4 tdp tdn vclk vdda vssa trim_steer
xunits4 group4 vbu vbc vssa trim_units16
xsteer3 trim3 group3 tdp tdn vclk vdda vssa trim_steer
xunits3 group3 vbu vbc vssa trim_units8
xsteer2 trim2 group2 tdp tdn vclk vdda vssa trim_steer
xunits2 group2 vbu vbc vssa trim_units4
xsteer1 trim1 group1 tdp tdn vclk vdda vssa trim_steer
xunits1 group1 vbu vbc vssa trim_units2
xsteer0 trim0 group0 tdp tdn vclk vdda vssa trim_steer
xunits0 group0 vbu vbc vssa trim_unit

* WIRING
* vbu runs about 100 um of Metal1 along the unit array at 0.1 fF/um. Each group node collects its
* units' drains with about 0.5 fF of wire per unit.
xw_vbu vbu vssa cparasitic c=10f
xw_ref ref_p vssa cparasitic c=2f
xw_ref_mid ref_mid vssa cparasitic c=0.5f
xw_group4 group4 vssa cparasitic c=9f
xw_group3 group3 vssa cparasitic c=5f
xw_group2 group2 vssa cparasitic c=3f
xw_group1 group1 vssa cparasitic c=2f
xw_group0 group0 vssa cparasitic c=1f

.ends trim_dac
