.subckt core inp inn out trim4 trim3 trim2 trim1 trim0 ibias vbn vbc vclk vdda vssa
xota inp inn out tdp tdn ibias vbn vbc vdda vssa ota
xtrim trim4 trim3 trim2 trim1 trim0 vbn vbc tdp tdn vclk vdda vssa trim_dac
.ends core
