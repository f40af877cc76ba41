.subckt col_load col vbn vbc vdda vssa
xcas col vbc mid vssa sg13_hv_nmos w=3u l=1u  ; same current density as the channel's cascodes, saturated down to 0.45 V
xsink mid vbn vssa vssa sg13_hv_nmos w=3.1u l=2u  ; 5 uA, a little over one unit because the ibias diode sits at a higher VDS
xw_mid mid vssa cparasitic c=1f  ; about 10 um of Metal1 between the two devices
.ends col_load
