* glostack top level
.include wires.spice
.include pa_stack_wells.spice

.subckt glostack rf_in rf_out vdd vps vss vss_ps en sense_en dac4 dac3 dac2 dac1 dac0 cmp itrim

* signal path
xin   rf_in gd vb_drv vss match_in
xdrv  gd dd vss pa_driver
xint  dd g1 vdd vss vss_ps match_inter
xstk  g1 vb_ps d4 s2 s3 s4 g2 g3 g4 a1 a2 a3 w2 w3 w4 vps vss vss_ps ladder_en pa_stack
xwells s2 s3 s4 w2 w3 w4 a1 a2 a3 g2 g3 g4 vss_ps pa_stack_wells
xout  d4 rf_out vps vss_ps match_out

* bias and trim
xbias vdd vss vss_ps en dac4 dac3 dac2 dac1 dac0 s2 vb_ps vb_drv ladder_en pa_bias
xrep  vb_ps rep_d itrim sense_en vdd vss vss_ps pa_replica
xcmp  rep_d s2 sense_en cmp vdd vss trim_comparator

* wire loads of the blocks not yet drawn
xwires rf_in rf_out gd dd g1 d4 s2 vb_ps vb_drv rep_d cmp en sense_en
+ dac4 dac3 dac2 dac1 dac0 itrim ladder_en vss vss_ps wires

.ends glostack
