.subckt caycol col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda vssa
xload col vbn vbc vdda vssa col_load
xcds col inn out phr phs vbn vclk vdda vssa cds_stage
xcore vref inn out trim4 trim3 trim2 trim1 trim0 ibias vbn vbc vclk vdda vssa core

* WIRING
* the island runs about 40 um of Metal2 from the capacitor array to the input pair (0.1 fF/um);
* vbn and vbc run about 60 um to the column load
xwire_inn inn vssa cparasitic c=4f
xwire_vbn vbn vssa cparasitic c=6f
xwire_vbc vbc vssa cparasitic c=6f
.ends caycol
