* pa_replica: quarter-size replica of the bottom stack device and its itrim mirror
.subckt pa_replica vb_ps rep_d itrim sense_en vdd vss vss_ps

* logic restore
Xsense_inv sense_en sense_b vdd vss inv
Xsense_buf sense_b sense_on vdd vss inv

* replica
* About 180 ohm, the same resistor as the g1 feed: both gates sit at the DC of vb_ps.
* The replica's gate is a quarter of the bottom device's and settles faster than g1.
XRGATE vb_ps rep_g vss sky130_fd_pr__res_high_po w=5.73 l=1.86
* 60 fingers of 5/0.15: 1/4 of the bottom device. Body on vss_ps like the stack
XMREP rep_d rep_g vss_ps vss_ps sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=30 mult=30 ad=1.4 as=2.9 pd=10.56 ps=21.16

* itrim mirror
* 1600/1 (1600 um2): L 1 for output resistance, width for Vsg near 1.3 V at ss cold
XMMIR_DIODE mir_g mir_g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 m=80 mult=80 ad=2.8 as=5.8 pd=20.56 ps=41.16
* 81 copies against 80 on the diode. The extra 1.25 percent cancels the Vsd offset at rep_d 0.65 to 0.85 V
XMMIR_OUT rep_d mir_g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 m=81 mult=81 ad=2.8 as=5.8 pd=20.56 ps=41.16

* sense enable
* 200/0.15 series switch. Its drop only moves the itrim pin
XMSW_ITRIM mir_g sense_on itrim vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 m=5 mult=5 ad=2.8 as=5.8 pd=20.56 ps=41.16
* minimum size, parks mir_g at vdd when sensing is off
XMOFF_MIR mir_g sense_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pa_replica
