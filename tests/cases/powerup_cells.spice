* cds_stage
.subckt cds_stage col out vclk vdda vssa
xsrst_p inn phr_b out vclk sg13_hv_pmos w=5u l=0.4u
xsin_n col phs_t left vssa sg13_hv_nmos w=0.75u l=0.6u
.ends cds_stage

* core, extracted flat with renumbered devices
.subckt core out vdda vssa
X1 tdn tdp vdda vdda sg13_hv_pmos ad=1.53p w=9u l=1u pre_layout=0
X2 vssa vssa vssa vssa sg13_hv_nmos w=0.4u l=10u pre_layout=0
.ends core
