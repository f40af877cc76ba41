caycol device_params: sg13_hv parameters at the OTA's bias for scripts/ota_sizing.py

* The input stage and its bias are copied from circuits/ota.spice, with the first-stage outputs
* held one mirror drop below vdda. The other devices carry the OTA's currents from ideal sources.
* Square-law K' and VT are fitted through two currents near the bias, so they give back the gate
* voltage where the sizing uses it. It prints the operating point and EKV fit of the pair, the
* cascode's saturation voltage, the triode devices' K', square-law fits of the ibias diode and the
* mirror, Early voltages against length and the degenerated Gm (doc/ota_sizing.md lists them).

.param i_side = 12.4u  ; design current of one side of the pair
.param i_tail = 25.65u  ; design current of the tail
.csparam vdd_c = {vdd}
.csparam ibias_c = {ibias}
.csparam i_side_c = {i_side}

* SUPPLIES
vdd vdda 0 {vdd}
vin_p inp 0 dc {vref} ac 0.5
vin_n inn 0 dc {vref} ac -0.5
vfirst_p first_p 0 {vdd - 1.0}
vfirst_n first_n 0 {vdd - 1.0}
vgi_drain gi_drain 0 2.0
ibias_src vdda vbn {ibias}
btemp temp_c 0 v = temper  ; the run's temperature in C, for UT

* INPUT STAGE
* pair, cascodes, degeneration, tail and the feed of the degeneration diode as in the OTA; the AC
* current in the held outputs is Gm
xbias vbn vbn 0 0 sg13_hv_nmos w=3u l=2u
xpbias_sink vbp vbn 0 0 sg13_hv_nmos w=0.5u l=2u
xpbias vbp vbp vdda vdda sg13_hv_pmos w=40u l=10u ng=4
xdeg_src vgdeg vbp vdda vdda sg13_hv_pmos w=40u l=10u ng=4
xdeg_ref vgdeg vgdeg tail 0 sg13_hv_nmos w=0.8u l=5u
xin_n1 d1 inn s1 0 sg13_hv_nmos w=28u l=2u ng=4
xin_n2 d1 inn s1 0 sg13_hv_nmos w=28u l=2u ng=4
xin_p1 d2 inp s2 0 sg13_hv_nmos w=28u l=2u ng=4
xin_p2 d2 inp s2 0 sg13_hv_nmos w=28u l=2u ng=4
xpair_cas_n first_n vgdeg d1 0 sg13_hv_nmos w=20u l=1u ng=4
xpair_cas_p first_p vgdeg d2 0 sg13_hv_nmos w=20u l=1u ng=4
xdeg_n1 s1 vgdeg tail 0 sg13_hv_nmos w=2.8u l=1u
xdeg_n2 s1 vgdeg tail 0 sg13_hv_nmos w=2.8u l=1u
xdeg_p1 s2 vgdeg tail 0 sg13_hv_nmos w=2.8u l=1u
xdeg_p2 s2 vgdeg tail 0 sg13_hv_nmos w=2.8u l=1u
xtail tail vbn 0 0 sg13_hv_nmos w=15.6u l=2u ng=2

* GM/ID OF THE PAIR
* one 28/2 um device (half a side) at a quarter to four times its current in the pair
xgi1 gi_drain inp sgi1 0 sg13_hv_nmos w=28u l=2u ng=4
xgi2 gi_drain inp sgi2 0 sg13_hv_nmos w=28u l=2u ng=4
xgi3 gi_drain inp sgi3 0 sg13_hv_nmos w=28u l=2u ng=4
xgi4 gi_drain inp sgi4 0 sg13_hv_nmos w=28u l=2u ng=4
igi1 sgi1 0 {i_side/8}
igi2 sgi2 0 {i_side/4}
igi3 sgi3 0 {i_side}
igi4 sgi4 0 {i_side*2}

* NMOS WITH THE SOURCE ON VSSA
* the ibias diode at two currents
xbias_a gbias_a gbias_a 0 0 sg13_hv_nmos w=3u l=2u
xbias_b gbias_b gbias_b 0 0 sg13_hv_nmos w=3u l=2u
ibias_a vdda gbias_a {ibias}
ibias_b vdda gbias_b {2*ibias}

* MIRROR PMOS
* the 9/1 um mirror diode at two currents
xmir_a gmir_a gmir_a vdda vdda sg13_hv_pmos w=9u l=1u
xmir_b gmir_b gmir_b vdda vdda sg13_hv_pmos w=9u l=1u
imir_a gmir_a 0 8u
imir_b gmir_b 0 16u

* NMOS OUTPUT RESISTANCE AGAINST LENGTH
* the tail's density (W/L = 7.8 at i_tail), gate from a diode of its own size, drain at vtail_copy,
* which the control block sets to the tail node of the input stage
vtail_copy drain_t 0 1.4
xdt0 gdt0 gdt0 0 0 sg13_hv_nmos w=3.51u l=0.45u
xt0 drain_t gdt0 0 0 sg13_hv_nmos w=3.51u l=0.45u
idt0 vdda gdt0 {i_tail}
xdt1 gdt1 gdt1 0 0 sg13_hv_nmos w=3.9u l=0.5u
xt1 drain_t gdt1 0 0 sg13_hv_nmos w=3.9u l=0.5u
idt1 vdda gdt1 {i_tail}
xdt2 gdt2 gdt2 0 0 sg13_hv_nmos w=7.8u l=1u
xt2 drain_t gdt2 0 0 sg13_hv_nmos w=7.8u l=1u
idt2 vdda gdt2 {i_tail}
xdt3 gdt3 gdt3 0 0 sg13_hv_nmos w=15.6u l=2u ng=2
xt3 drain_t gdt3 0 0 sg13_hv_nmos w=15.6u l=2u ng=2
idt3 vdda gdt3 {i_tail}
xdt4 gdt4 gdt4 0 0 sg13_hv_nmos w=31.2u l=4u ng=4
xt4 drain_t gdt4 0 0 sg13_hv_nmos w=31.2u l=4u ng=4
idt4 vdda gdt4 {i_tail}
xdt5 gdt5 gdt5 0 0 sg13_hv_nmos w=62.4u l=8u ng=8
xt5 drain_t gdt5 0 0 sg13_hv_nmos w=62.4u l=8u ng=8
idt5 vdda gdt5 {i_tail}

* PMOS OUTPUT RESISTANCE AGAINST LENGTH
* the mirror's density (W/L = 9 at 16 uA). Each output is forced to its diode's current, so it
* sits at the diode's own source-drain voltage, as tdn sits at tdp.
xdp0 gdp0 gdp0 vdda vdda sg13_hv_pmos w=3.6u l=0.4u
xp0 drain_p0 gdp0 vdda vdda sg13_hv_pmos w=3.6u l=0.4u
idp0 gdp0 0 16u
ip0 drain_p0 0 16u
xdp1 gdp1 gdp1 vdda vdda sg13_hv_pmos w=7.2u l=0.8u
xp1 drain_p1 gdp1 vdda vdda sg13_hv_pmos w=7.2u l=0.8u
idp1 gdp1 0 16u
ip1 drain_p1 0 16u
xdp2 gdp2 gdp2 vdda vdda sg13_hv_pmos w=9u l=1u
xp2 drain_p2 gdp2 vdda vdda sg13_hv_pmos w=9u l=1u
idp2 gdp2 0 16u
ip2 drain_p2 0 16u
xdp3 gdp3 gdp3 vdda vdda sg13_hv_pmos w=18u l=2u ng=2
xp3 drain_p3 gdp3 vdda vdda sg13_hv_pmos w=18u l=2u ng=2
idp3 gdp3 0 16u
ip3 drain_p3 0 16u
xdp4 gdp4 gdp4 vdda vdda sg13_hv_pmos w=36u l=4u ng=4
xp4 drain_p4 gdp4 vdda vdda sg13_hv_pmos w=36u l=4u ng=4
idp4 gdp4 0 16u
ip4 drain_p4 0 16u

.control
option numdgt=6
op
let vtail = v(tail)
alter vtail_copy = $&vtail
op
let vtail = v(tail)
let ut = 8.617333e-5*(v(temp_c) + 273.15)

* PAIR AND CASCODE AT THEIR BIAS
let pair_id_ua = 2e6*@n.xin_p1.nsg13_hv_nmos[ids]
let pair_gm_us = 2e6*@n.xin_p1.nsg13_hv_nmos[gm]
let pair_gm_id = @n.xin_p1.nsg13_hv_nmos[gm]/@n.xin_p1.nsg13_hv_nmos[ids]
let pair_eta = @n.xin_p1.nsg13_hv_nmos[gmb]/@n.xin_p1.nsg13_hv_nmos[gm]
let pair_vgs = @n.xin_p1.nsg13_hv_nmos[vgs]
let pair_vsb = @n.xin_p1.nsg13_hv_nmos[vsb]
let pair_vth = @n.xin_p1.nsg13_hv_nmos[vth]
let pair_vds = @n.xin_p1.nsg13_hv_nmos[vds]
let pair_vdss = @n.xin_p1.nsg13_hv_nmos[vdss]
let pair_va = @n.xin_p1.nsg13_hv_nmos[ids]/@n.xin_p1.nsg13_hv_nmos[gds]
let cas_vds = @n.xpair_cas_p.nsg13_hv_nmos[vds]
let cas_vdss = @n.xpair_cas_p.nsg13_hv_nmos[vdss]
let cas_gain = @n.xpair_cas_p.nsg13_hv_nmos[gm]/@n.xpair_cas_p.nsg13_hv_nmos[gds]
print vtail ut pair_id_ua pair_gm_us pair_gm_id pair_eta pair_vgs pair_vsb pair_vth
print pair_vds pair_vdss pair_va cas_vds cas_vdss cas_gain

* EKV FIT OF THE PAIR
* slope factor 1 + gmb/gm, inversion coefficient from gm/Id, and the K' that gives the measured
* gm/Id at W/L = 14 for each current
let pair_n = 1 + pair_eta
let nut = pair_n*ut
let gm_id_8th = @n.xgi1.nsg13_hv_nmos[gm]/@n.xgi1.nsg13_hv_nmos[ids]
let gm_id_4th = @n.xgi2.nsg13_hv_nmos[gm]/@n.xgi2.nsg13_hv_nmos[ids]
let gm_id_1 = @n.xgi3.nsg13_hv_nmos[gm]/@n.xgi3.nsg13_hv_nmos[ids]
let gm_id_2 = @n.xgi4.nsg13_hv_nmos[gm]/@n.xgi4.nsg13_hv_nmos[ids]
let pair_ic = ((2/(nut*pair_gm_id) - 1)^2 - 1)/4
let kp_pair_ua = pair_id_ua/(2*pair_n*ut^2*28*pair_ic)
let kp_8th_ua = 1e6*(i_side_c/8)/(2*pair_n*ut^2*14*((2/(nut*gm_id_8th) - 1)^2 - 1)/4)
let kp_4th_ua = 1e6*(i_side_c/4)/(2*pair_n*ut^2*14*((2/(nut*gm_id_4th) - 1)^2 - 1)/4)
let kp_1_ua = 1e6*i_side_c/(2*pair_n*ut^2*14*((2/(nut*gm_id_1) - 1)^2 - 1)/4)
let kp_2_ua = 1e6*(2*i_side_c)/(2*pair_n*ut^2*14*((2/(nut*gm_id_2) - 1)^2 - 1)/4)
print pair_n pair_ic kp_pair_ua gm_id_8th gm_id_4th gm_id_1 gm_id_2 kp_8th_ua kp_4th_ua kp_1_ua kp_2_ua

* TRIODE DEVICE AND ITS DIODE
* one side's two halves, 5.6/1 um in all; K' from their conductance with the model's threshold
let deg_vds = @n.xdeg_p1.nsg13_hv_nmos[vds]
let deg_vgs = @n.xdeg_p1.nsg13_hv_nmos[vgs]
let deg_vth = @n.xdeg_p1.nsg13_hv_nmos[vth]
let deg_gds_us = 2e6*@n.xdeg_p1.nsg13_hv_nmos[gds]
let deg_kp_ua = deg_gds_us/(5.6*(deg_vgs - deg_vth - deg_vds))
let diode_vov = @n.xdeg_ref.nsg13_hv_nmos[vgs] - @n.xdeg_ref.nsg13_hv_nmos[vth]
let diode_id_ua = 1e6*@n.xdeg_ref.nsg13_hv_nmos[ids]
let tail_id_ua = 1e6*@n.xtail.nsg13_hv_nmos[ids]
print tail_id_ua diode_id_ua deg_vds deg_vgs deg_vth deg_gds_us deg_kp_ua diode_vov

* SQUARE-LAW FITS
let va = v(gbias_a)
let vb = v(gbias_b)
let vtn0 = (va*sqrt(2) - vb)/(sqrt(2) - 1)
let kn0_ua = 1e6*2*ibias_c/(1.5*(va - vtn0)^2)
let bias_vov = va - vtn0
let va = vdd_c - v(gmir_a)
let vb = vdd_c - v(gmir_b)
let vtp = (va*sqrt(2) - vb)/(sqrt(2) - 1)
let kp_ua = 1e6*2*8e-6/(9*(va - vtp)^2)
let mir_vsg_16u = vb
print vtn0 kn0_ua bias_vov vtp kp_ua mir_vsg_16u

* OUTPUT RESISTANCE
* Early voltage Id/gds at each length; the NMOS drains sit at the tail node
let tail_vds = v(drain_t)
let nva_045 = @n.xt0.nsg13_hv_nmos[ids]/@n.xt0.nsg13_hv_nmos[gds]
let nva_05 = @n.xt1.nsg13_hv_nmos[ids]/@n.xt1.nsg13_hv_nmos[gds]
let nva_1 = @n.xt2.nsg13_hv_nmos[ids]/@n.xt2.nsg13_hv_nmos[gds]
let nva_2 = @n.xt3.nsg13_hv_nmos[ids]/@n.xt3.nsg13_hv_nmos[gds]
let nva_4 = @n.xt4.nsg13_hv_nmos[ids]/@n.xt4.nsg13_hv_nmos[gds]
let nva_8 = @n.xt5.nsg13_hv_nmos[ids]/@n.xt5.nsg13_hv_nmos[gds]
let pva_04 = abs(@n.xp0.nsg13_hv_pmos[ids]/@n.xp0.nsg13_hv_pmos[gds])
let pva_08 = abs(@n.xp1.nsg13_hv_pmos[ids]/@n.xp1.nsg13_hv_pmos[gds])
let pva_1 = abs(@n.xp2.nsg13_hv_pmos[ids]/@n.xp2.nsg13_hv_pmos[gds])
let pva_2 = abs(@n.xp3.nsg13_hv_pmos[ids]/@n.xp3.nsg13_hv_pmos[gds])
let pva_4 = abs(@n.xp4.nsg13_hv_pmos[ids]/@n.xp4.nsg13_hv_pmos[gds])
print tail_vds nva_045 nva_05 nva_1 nva_2 nva_4 nva_8 pva_04 pva_08 pva_1 pva_2 pva_4

* DEGENERATED GM
ac lin 1 1k 1k
let gm_deg_us = 1e6*abs(i(vfirst_n) - i(vfirst_p))
print gm_deg_us
.endc
.end
