* trim_comparator: compares rep_d with s2 for the trim search
.subckt trim_comparator rep_d s2 sense_en cmp vdd vss

* logic restore
Xsense_inv sense_en sense_b vdd vss inv
Xsense_buf sense_b sense_on vdd vss inv

* tail bias
* minimum size switch
XMBIAS_SW bias_top sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 120 kohm: 7 to 14 uA of bias over the corners
XRBIAS bias_top tail_g vss sky130_fd_pr__res_high_po w=0.35 l=120
* 4/1 bias diode
XMBIAS_DIODE tail_g tail_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum size, grounds tail_g when sensing is off
XMBIAS_OFF tail_g sense_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA
* 20/0.35 (about 21 kohm) keeps the comparator off s2 at RF
XRISO s2 s2_f vss sky130_fd_pr__res_high_po w=0.35 l=20
* two bias units
XMTAIL tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20/1 pair: low offset, and Vgs low enough for 0.65 V common mode at ss cold
XMIN_REP load rep_d tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.8 as=4.3 pd=21.12 ps=31.72
XMIN_S2 ota s2_f tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.8 as=4.3 pd=21.12 ps=31.72
* 16/0.35 load: Vsg about 1 V at ss cold leaves the pair saturated
XMLOAD_DIODE load load vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLOAD_OUT ota load vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* minimum size, parks ota at vdd when sensing is off
XMOFF_OTA ota sense_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The plain 5T OTA into the inverter left 2 to 5 mV of systematic offset,
* because the inverter trip does not track the load Vsg. The stage below
* copies the load at the same current density, which removes it.
* gain stage
* 16/0.35, same as the load
XMSTAGE stage ota vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* one bias unit, half the tail current
XMSINK stage tail_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum size, parks stage at vdd (cmp low) when sensing is off
XMOFF_STAGE stage sense_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
Xout stage cmp vdd vss inv

.ends trim_comparator
