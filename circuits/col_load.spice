.subckt col_load col vbn vbc vdda vssa
* LOAD
xcas col vbc mid vssa sg13_hv_nmos w=3u l=1u  ; same current density as the channel's cascodes, saturated down to 0.45 V
xsink mid vbn vssa vssa sg13_hv_nmos w=3.1u l=2u  ; 5 uA, a little over one unit because the ibias diode sits at a higher VDS

* CLAMP
* A saturated pixel lets the load pull the column towards 0 V. The clamp is an NMOS follower from
* vdda whose gate is copied from a replica at a twelfth of its current. The replica's source (level)
* is held by a device that takes its gate from vbc like the load cascode, so the clamp level follows
* the load's own headroom over corners and stays near 0.48 V, where the load keeps 99% of its current.
* It sits that high because S_rst's closing after a clipped read drags the column about 0.17 V
* below it for a few ns, and S_in's gate must stay within 3.3 V of the column.
xclamp vdda gate col vssa sg13_hv_nmos w=40u l=1u ng=4  ; weak inversion at 5 uA, so it sheds a decade for every 60 to 75 mV the column rises above the clamp level
xclamp_replica gate gate level vssa sg13_hv_nmos w=3.2u l=1u  ; the clamp's current density at 0.4 uA
xclamp_sense mirror vbc level vssa sg13_hv_nmos w=0.6u l=1.6u  ; length sets the clamp level
xclamp_sink level vbn vssa vssa sg13_hv_nmos w=1u l=4u  ; 0.8 uA for the sense and replica branches, long so that the narrow copy of vbn stays accurate
xclamp_pdiode mirror mirror vdda vdda sg13_hv_pmos w=1u l=2u  ; 1:1 with the source below, so the replica takes half of the sink
xclamp_psrc gate mirror vdda vdda sg13_hv_pmos w=1u l=2u  ; the replica's 0.4 uA
xclamp_hold vssa gate vssa vssa sg13_hv_nmos w=10u l=10u  ; about 0.4 pF, so a fast fall of the column does not drag the gate down through the clamp

* WIRING
* about 10 um of Metal1 for each of the load's and the clamp's inner nodes at 0.1 fF/um
xw_mid mid vssa cparasitic c=1f
xw_gate gate vssa cparasitic c=1f
xw_level level vssa cparasitic c=1f
xw_mirror mirror vssa cparasitic c=1f
.ends col_load
