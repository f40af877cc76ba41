* pixel3t
.subckt pixel3t rs rst pd col vpix vssa
xreset vpix rst pd vssa sg13_hv_nmos w=0.6u l=0.6u
xfollow vpix pd mid vssa sg13_hv_nmos w=3u l=0.9u
xselect mid rs col vssa sg13_hv_nmos w=1.4u
+ l=0.6u
.ends pixel3t

* col_load
.subckt col_load col vdda vssa
xclamp vdda gate col vssa sg13_hv_nmos w=40u l=1u ng=4
xsink col gate vssa vssa sg13_hv_nmos w=3u l=2u
.ends col_load

* cds_stage
.subckt cds_stage col out vclk vssa
xphr_p1 phr_b rs_copy vclk vclk sg13_hv_pmos w=1u l=0.5u
xphs_n2 phs_t phs_b vssa vssa sg13_hv_nmos w=0.6u l=0.6u
xsin_n col phs_t left vssa sg13_hv_nmos w=1u l=0.6u  ; a comment
xsrst_n inn phr_t out vssa sg13_hv_nmos w=0.75u l=0.6u
xoclamp vclk phr_t out vssa sg13_hv_nmos w=20u l=1u ng=2
.ends cds_stage

* core, extracted flat with renumbered devices
.subckt core trim0 out vclk vdda vssa
X1 bit_b trim0 vclk vclk sg13_hv_pmos ad=0.19p w=1u l=0.5u pre_layout=0
X2 xtrim_group0 trim0 xtrim_sumn vssa sg13_hv_nmos w=0.6u l=0.6u pre_layout=0
X3 tdp xtrim_vbt xtrim_sump vssa sg13_hv_nmos w=2u l=1u pre_layout=0
X4 tdn tdp vdda vdda sg13_hv_pmos w=9u l=1u pre_layout=0
X5 vssa vssa vssa vssa sg13_hv_nmos w=0.4u l=10u pre_layout=0
X6 net_12_3 tdn vssa rppd l=18u w=1u
.ends core
