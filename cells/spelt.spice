* SPELT top level: leaf cells, coils and estimated wire loads
.include cells/coil.spice

.subckt spelt VDD VSS VREF EN TEST GAIN RFIN RFOUT ATEST

* SUPPLY AND BIAS
xldo VDD VSS VREF EN VREG FB FBD ldo
* The LDO's loop probe stays in the top, so that its two ends are two nets of
* the drawn LDO and its loop can be broken on the extracted netlist too.
vloop FB FBD 0 ac 0
xbias VREG VSS EN IREF IDET GAINB bias_ref

* LNA CORE AND COILS
xcore VREG VSS IREF RFIN RFOUT L1A L1B L2A L2B L3B GAIN GAINB IRC lna_core
* The reference cascode's collector (IRC) meets IREF here, so that the helper
* loop can be broken on the extracted core too. A 0 V source there cost KLU
* the operating point of the extracted macro at tt, so the join is a
* resistor, which the loop bench opens and bridges with its probe.
rhelper IREF IRC 1m
xcoils L1A L1B L2A L2B VREG L3B lna_coils

* DETECTOR AND TEST MUX
xdet VREG VSS RFOUT IDET DET REP detector
xmux VDD VSS EN TEST DET REP ATEST GAIN GAINB test_mux

* WIRE LOADS
* Estimated from the floorplan: about 0.2 fF/um for the wide rails and
* 0.1 fF/um for signal routes, coil feeds included.
cw_vreg VREG VSS 150f
cw_iref IREF VSS 30f
cw_idet IDET VSS 30f
cw_det DET VSS 20f
cw_rep REP VSS 20f
cw_atest ATEST VSS 80f
cw_en EN VSS 60f
cw_test TEST VSS 40f
cw_gain GAIN VSS 60f
cw_gainb GAINB VSS 60f
cw_vref VREF VSS 30f
cw_rfin RFIN VSS 40f
cw_rfout RFOUT VSS 40f
cw_l1a L1A VSS 15f
cw_l1b L1B VSS 15f
cw_l2a L2A VSS 10f
cw_l2b L2B VSS 10f
cw_l3b L3B VSS 15f
.ends spelt
