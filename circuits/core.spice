.subckt core inp inn out trim4 trim3 trim2 trim1 trim0 ibias vbn vbc vclk vdda vssa
xota inp inn out tdp tdn ibias vbn vbc vdda vssa ota
xtrim trim4 trim3 trim2 trim1 trim0 vbn vbc tdp tdn vclk vdda vssa trim_dac

* WIRING
* tdp and tdn cross about 30 um of Metal2 from the DAC switches to the mirror (0.1 fF/um)
xw_tdp tdp vssa cparasitic c=3f
xw_tdn tdn vssa cparasitic c=3f
.ends core
