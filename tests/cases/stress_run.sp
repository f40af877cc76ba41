* run at tt, 3.3 V, 27 C
.include cells.spice
.param t_row=8u
.param t_phr=2.0u t_rst=2.2u w_rst=0.2u t_phs=5.0u t_hold=7.5u t_rs=7.8u
.param iph=4.3 over_range=2 saturation=6
.param row_dark=1 row_full=2 row_full_lag=3 row_over=4 row_saturated=5 row_saturated_lag=6
.csparam t_row_c={t_row} t_stop_c={row_saturated_lag*t_row + t_hold + 50n}
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd light 0 photodiode iph={iph}
xchannel col trim0 out vclk vdda 0 channel
.subckt photodiode pd light vssa iph=0
xjunction pd vssa pd vssa sg13_hv_nmos w=0.6u l=0.45u
.ends photodiode
.subckt channel col trim0 out vclk vdda vssa
xload col vdda vssa col_load
xcds col out vclk vssa cds_stage
xcore trim0 out vclk vdda vssa core
xwire col vssa cparasitic c=4f
.ends channel
.control
tran 5n $&t_stop_c
meas tran pd_min_v min v(pd)
write stress.raw
.endc
.end
