* UNIT SINK
.subckt trim_unit drain vbu vbc vssa
xcas drain vbc mid vssa sg13_hv_nmos w=2u l=1u  ; weak inversion, holds mid near 0.5 V, above the sink's saturation
xsink mid vbu vssa vssa sg13_hv_nmos w=0.4u l=16u  ; 180 nA at gm/Id near 4.7, for low noise and mismatch
xw_mid mid vssa cparasitic c=0.5f
.ends trim_unit

.subckt trim_dac trim4 trim3 trim2 trim1 trim0 vbn vbc tdp tdn vdda vssa

* UNIT REFERENCE
* vbn runs the channel's mirrors near 0.2 V of overdrive. The units need far more, so a local
* 1.4 uA copy is turned into vbu by a long diode.
xref_cas ref_p vbc ref_mid vssa sg13_hv_nmos w=0.72u l=1u  ; same current density as the channel's cascodes
xref_sink ref_mid vbn vssa vssa sg13_hv_nmos w=0.72u l=2u  ; 0.24 of ibias, 1.4 uA with its narrow width
xref_pdiode ref_p ref_p vdda vdda sg13_hv_pmos w=2u l=2u
xref_psrc vbu ref_p vdda vdda sg13_hv_pmos w=2u l=2u
xref_ndiode vbu vbu vssa vssa sg13_hv_nmos w=2.6u l=16u  ; 6.5 units wide, trimmed so that each unit takes 180 nA

* WIRING
* vbu runs about 100 um of Metal1 along the unit array at 0.1 fF/um. Each group node collects its
* units' drains with about 5 um of wire per unit.
xw_vbu vbu vssa cparasitic c=10f
xw_ref ref_p vssa cparasitic c=2f
xw_ref_mid ref_mid vssa cparasitic c=0.5f

* BIT 4
* A set bit steers its group to tdn, which pulls the second-stage gate down and raises out.
* PMOS switches, because tdp and tdn sit one VSG below vdda at every corner.
xinv4_p trim4_b trim4 vdda vdda sg13_hv_pmos w=1u l=0.5u  ; static, so minimum size
xinv4_n trim4_b trim4 vssa vssa sg13_hv_nmos w=0.5u l=0.5u
xsw4_n tdn trim4_b group4 vdda sg13_hv_pmos w=1u l=0.5u  ; small, to keep tdp and tdn light
xsw4_p tdp trim4 group4 vdda sg13_hv_pmos w=1u l=0.5u
xu4_0 group4 vbu vbc vssa trim_unit
xu4_1 group4 vbu vbc vssa trim_unit
xu4_2 group4 vbu vbc vssa trim_unit
xu4_3 group4 vbu vbc vssa trim_unit
xu4_4 group4 vbu vbc vssa trim_unit
xu4_5 group4 vbu vbc vssa trim_unit
xu4_6 group4 vbu vbc vssa trim_unit
xu4_7 group4 vbu vbc vssa trim_unit
xu4_8 group4 vbu vbc vssa trim_unit
xu4_9 group4 vbu vbc vssa trim_unit
xu4_10 group4 vbu vbc vssa trim_unit
xu4_11 group4 vbu vbc vssa trim_unit
xu4_12 group4 vbu vbc vssa trim_unit
xu4_13 group4 vbu vbc vssa trim_unit
xu4_14 group4 vbu vbc vssa trim_unit
xu4_15 group4 vbu vbc vssa trim_unit
xw_group4 group4 vssa cparasitic c=9f
xw_trim4_b trim4_b vssa cparasitic c=1f

* BIT 3
xinv3_p trim3_b trim3 vdda vdda sg13_hv_pmos w=1u l=0.5u
xinv3_n trim3_b trim3 vssa vssa sg13_hv_nmos w=0.5u l=0.5u
xsw3_n tdn trim3_b group3 vdda sg13_hv_pmos w=1u l=0.5u
xsw3_p tdp trim3 group3 vdda sg13_hv_pmos w=1u l=0.5u
xu3_0 group3 vbu vbc vssa trim_unit
xu3_1 group3 vbu vbc vssa trim_unit
xu3_2 group3 vbu vbc vssa trim_unit
xu3_3 group3 vbu vbc vssa trim_unit
xu3_4 group3 vbu vbc vssa trim_unit
xu3_5 group3 vbu vbc vssa trim_unit
xu3_6 group3 vbu vbc vssa trim_unit
xu3_7 group3 vbu vbc vssa trim_unit
xw_group3 group3 vssa cparasitic c=5f
xw_trim3_b trim3_b vssa cparasitic c=1f

* BIT 2
xinv2_p trim2_b trim2 vdda vdda sg13_hv_pmos w=1u l=0.5u
xinv2_n trim2_b trim2 vssa vssa sg13_hv_nmos w=0.5u l=0.5u
xsw2_n tdn trim2_b group2 vdda sg13_hv_pmos w=1u l=0.5u
xsw2_p tdp trim2 group2 vdda sg13_hv_pmos w=1u l=0.5u
xu2_0 group2 vbu vbc vssa trim_unit
xu2_1 group2 vbu vbc vssa trim_unit
xu2_2 group2 vbu vbc vssa trim_unit
xu2_3 group2 vbu vbc vssa trim_unit
xw_group2 group2 vssa cparasitic c=3f
xw_trim2_b trim2_b vssa cparasitic c=1f

* BIT 1
xinv1_p trim1_b trim1 vdda vdda sg13_hv_pmos w=1u l=0.5u
xinv1_n trim1_b trim1 vssa vssa sg13_hv_nmos w=0.5u l=0.5u
xsw1_n tdn trim1_b group1 vdda sg13_hv_pmos w=1u l=0.5u
xsw1_p tdp trim1 group1 vdda sg13_hv_pmos w=1u l=0.5u
xu1_0 group1 vbu vbc vssa trim_unit
xu1_1 group1 vbu vbc vssa trim_unit
xw_group1 group1 vssa cparasitic c=2f
xw_trim1_b trim1_b vssa cparasitic c=1f

* BIT 0
xinv0_p trim0_b trim0 vdda vdda sg13_hv_pmos w=1u l=0.5u
xinv0_n trim0_b trim0 vssa vssa sg13_hv_nmos w=0.5u l=0.5u
xsw0_n tdn trim0_b group0 vdda sg13_hv_pmos w=1u l=0.5u
xsw0_p tdp trim0 group0 vdda sg13_hv_pmos w=1u l=0.5u
xu0_0 group0 vbu vbc vssa trim_unit
xw_group0 group0 vssa cparasitic c=1f
xw_trim0_b trim0_b vssa cparasitic c=1f

.ends trim_dac
