* ROW TIMING
* every time is from the start of a row; a read row follows a frame reset (the previous row's rst
* pulse, with rs high) and an exposure that ends before the row starts
.param t_row=8u
.param t_phr=2.0u t_rst=2.2u w_rst=0.5u t_phs=5.0u t_hold=7.5u t_rs=7.8u t_close=7.85u
.param edge_row=10n edge_clk=5n t_init=1u
.param t_light=5.2u w_light=2.4u edge_light=10n t_swap=0.1u

* LEVELS AND SOURCE IMPEDANCES
.param r_row=1k r_clk=1k r_ref=200 c_col=2p

* NEXT STAGE
* a 39 um cap_cmim square stays above 2 pF at the bcs capacitor corner (2.3 pF at typical)
.param w_next=39u

* ROW DRIVERS
* rs and rst swing 0 to vrow, phr and phs 0 to vclk, every row alike. rs, phr and phs are high at the
* operating point, and rst also until t_init, so the first row starts from a reset, settled column.
* With rs_first = 0, rs stays low through row 0, as for a shutter reset while another row reads.
* phr and phs close at t_close, after rs falls, so that the charge S_rst shares after a clipped read
* drags the column while no select gate is high. The rst pulse is 0.5 us long, because a 0.2 us
* pulse leaves 6 to 7 mV of reset lag at the column after a full or saturated read.
.subckt row_drivers rs rst phr phs vref vssa rs_first=1
vrs rs_row vssa pulse({vrow} 0 {t_rs} {edge_row} {edge_row} {t_row - t_rs - edge_row} {t_row})
vrs_first rs_src rs_row pwl(0 {vrow*(rs_first - 1)} {t_rs} {vrow*(rs_first - 1)} {t_rs + edge_row} 0)
rrs rs_src rs {r_row}
vrst rst_row vssa pulse(0 {vrow} {t_rst} {edge_row} {edge_row} {w_rst - edge_row} {t_row})
vrst_init rst_src rst_row pwl(0 {vrow} {t_init} {vrow} {t_init + edge_row} 0)
rrst rst_src rst {r_row}
vphr phr_src vssa pulse({vclk} 0 {t_phr} {edge_clk} {edge_clk} {t_close - t_phr - edge_clk} {t_row})
rphr phr_src phr {r_clk}
vphs phs_src vssa pulse({vclk} 0 {t_phs} {edge_clk} {edge_clk} {t_close - t_phs - edge_clk} {t_row})
rphs phs_src phs {r_clk}
vref_src ref_src vssa {vref}
rref ref_src vref {r_ref}
.ends row_drivers

* TRIM CODE
* static pins at 0 or vclk set by source values, so that every run has the same devices; codes
* c1 to c4 hold for rows 1 to 4 (c1 also in row 0); each change lands while rs is low
.func trim_bit(c, b) {floor(c/pow(2, b)) - 2*floor(c/pow(2, b + 1))}
.subckt trim_pin pin vssa bit=0 c1=16 c2=16 c3=16 c4=16
vpin pin vssa pwl(0 {vclk*trim_bit(c1, bit)}
+ {2*t_row - t_swap} {vclk*trim_bit(c1, bit)} {2*t_row - t_swap + edge_clk} {vclk*trim_bit(c2, bit)}
+ {3*t_row - t_swap} {vclk*trim_bit(c2, bit)} {3*t_row - t_swap + edge_clk} {vclk*trim_bit(c3, bit)}
+ {4*t_row - t_swap} {vclk*trim_bit(c3, bit)} {4*t_row - t_swap + edge_clk} {vclk*trim_bit(c4, bit)})
.ends trim_pin
.subckt trim_steps trim4 trim3 trim2 trim1 trim0 vssa c1=16 c2=16 c3=16 c4=16
xbit4 trim4 vssa trim_pin bit=4 c1={c1} c2={c2} c3={c3} c4={c4}
xbit3 trim3 vssa trim_pin bit=3 c1={c1} c2={c2} c3={c3} c4={c4}
xbit2 trim2 vssa trim_pin bit=2 c1={c1} c2={c2} c3={c3} c4={c4}
xbit1 trim1 vssa trim_pin bit=1 c1={c1} c2={c2} c3={c3} c4={c4}
xbit0 trim0 vssa trim_pin bit=0 c1={c1} c2={c2} c3={c3} c4={c4}
.ends trim_steps
