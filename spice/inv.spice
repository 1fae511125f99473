* inv: CMOS inverter
.subckt inv in out vdd vss
* 2/0.15 against 1/0.15, trip near mid-rail
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* minimum length
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
.ends inv
