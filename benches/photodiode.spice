* PHOTODIODE
* n+ to substrate junction of 25 um2, drawn as the drain and source of an off HV NMOS so that the
* kit's MOS junction model sets its capacitance (about 16 fF) and dark current (15 fA at 27 C).
* The kit's dantenna of the same area is not used because its reverse current of 0.2 nA at 2.25 V
* discharges the diode at 7 mV/us and ramps every reset sample.
* The photocurrent is iph nA for each volt on light, so a bench shapes its exposures as a PWL of
* 0 to 1 V on light and scales them with iph.
.subckt photodiode pd light vssa iph=0
xjunction pd vssa pd vssa sg13_hv_nmos w=0.6u l=0.45u as=12.5p ad=12.5p ps=15.6u pd=15.6u
gphoto pd vssa light vssa {iph*1n}
.ends photodiode
