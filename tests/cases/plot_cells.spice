* The cells of bench stab
* core, extracted by Magic
.subckt core inp inn out
X0 out inp inn sg13_hv_nmos w=1u l=1u
.ends core

* cds_stage
.subckt cds_stage col inn out
* switch
C1 col inn 1p
.ends cds_stage
