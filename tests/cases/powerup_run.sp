* run at tt, 3.3 V, 27 C
.include cells.spice
.param t_row=8u
.param t_phr=2.0u t_rst=2.2u w_rst=0.2u t_phs=5.0u t_hold=7.5u t_rs=7.8u
.param t_ramp=10u t_second=20u
.csparam t_stop_c={(ceil((t_second + t_ramp)/t_row) + 1)*t_row + t_hold + 50n}
.subckt photodiode pd light vssa iph=0
xjunction pd vssa pd vssa sg13_hv_nmos w=0.6u l=0.45u as=12.5p ad=12.5p ps=15.6u pd=15.6u
gphoto pd vssa light vssa {iph*1n}
.ends photodiode
.subckt powered_channel out vdda vclk
bvpix vpix 0 v = v(vdda) * {vpix / vdd}
xdiode pd 0 0 photodiode
xchannel col out vclk vdda 0 channel
.ends powered_channel
.subckt channel col out vclk vdda vssa
xcds col out vclk vdda vssa cds_stage
xcore out vdda vssa core
.ends channel
xvdda_first out_vdda_first vdda_vdda_first vclk_vdda_first powered_channel
xvclk_first out_vclk_first vdda_vclk_first vclk_vclk_first powered_channel
xsteady out_steady vdda_steady vclk_steady powered_channel
.control
tran 5n $&t_stop_c 0 20n
write powerup.raw
.endc
.end
