.subckt caycol col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vdda vssa
xload col vbn vbc vssa col_load
xcds col inn out phr phs vdda vssa cds_stage
xota vref inn out tdp tdn ibias vbn vbc vdda vssa ota
xtrim trim4 trim3 trim2 trim1 trim0 vbn vbc tdp tdn vdda vssa trim_dac

* WIRING
* the island runs about 40 um of Metal2 from the capacitor array to the input pair (0.1 fF/um);
* tdp and tdn cross about 30 um from the DAC; vbn and vbc run about 60 um to the column load
xwire_inn inn vssa cparasitic c=4f
xwire_tdp tdp vssa cparasitic c=3f
xwire_tdn tdn vssa cparasitic c=3f
xwire_vbn vbn vssa cparasitic c=6f
xwire_vbc vbc vssa cparasitic c=6f
.ends caycol
