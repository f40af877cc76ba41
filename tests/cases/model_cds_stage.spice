* test input: the S_rst switches, the dummy and Cf of a CDS stage, with a continuation line
.subckt cds_stage col inn out phr phs vclk vdda vssa
xsrst_p inn phr_b out vclk sg13_hv_pmos w=5.0u l=0.4u
xsrst_n inn phr_t out vssa sg13_hv_nmos w=0.75u l=0.6u  ; rated length
xdummy inn phr_t inn vdda sg13_hv_pmos
+ w=0.96u l=0.5u
xcf inn out cap_cmim w=12.88u l=12.88u
xcs1 inn left cap_cmim w=12.88u l=12.88u
.ends cds_stage
