* pa_bias: Vgs/R reference, 5-bit trim DAC, vb_ps and vb_drv diodes
.subckt pa_bias vdd vss en dac4 dac3 dac2 dac1 dac0 vb_ps vb_drv

* logic restore
Xen_inv en en_b vdd vss inv
Xen_buf en_b en_on vdd vss inv
Xdac4_inv dac4 dac4_b vdd vss inv
Xdac3_inv dac3 dac3_b vdd vss inv
Xdac2_inv dac2 dac2_b vdd vss inv
Xdac1_inv dac1 dac1_b vdd vss inv
Xdac0_inv dac0 dac0_b vdd vss inv

* The DAC copies the sense device, whose current comes from MREF_LOAD at a
* different Vsd than MREF_DIODE. The resistor current moves 0.5 percent from
* 1.62 to 1.98 V, but the DAC output moves about 10 percent each way.
* reference core
* 400/1: near threshold at 13 uA, so ref_r stays low enough for ref_p headroom at ss cold
XMREF_SENSE ref_a ref_r vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=80 ad=56 as=57.5 pd=22.4 ps=33
* 100/0.5 in its own deep n-well with body on source, so ref_a stays under 1.3 V at ss cold
XMREF_FOLLOW ref_p ref_a ref_r ref_r sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14 as=15.5 pd=5.6 ps=16.2
* about 37 kohm: Vgs of MREF_SENSE over it gives 13 uA at tt
XRREF ref_r vss vss sky130_fd_pr__res_high_po w=0.69 l=78
* 1000/0.35: L 0.35 keeps DIBL small, the width keeps Vsg under 0.95 V at ss cold
XMREF_DIODE ref_p ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=200 ad=140 as=141.5 pd=56 ps=66.6
* copy of MREF_DIODE, so the sense device runs at the reference current
XMREF_LOAD ref_a ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=200 ad=140 as=141.5 pd=56 ps=66.6

* start-up
* full copy of the reference current, so it beats the bleed by 3x at every corner
XMSTART_SENSE start_s ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=200 ad=140 as=141.5 pd=56 ps=66.6
* 0.42/15: 4 uA at most. L 20 fails the ss model bin check
XMSTART_BLEED start_s en_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
* minimum size, holds start_s high while en is low
XMSTART_HOLD start_s en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
* minimum L, pushes ref_a up until the reference runs
XMSTART_KICK ref_a start_s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* DAC master
* same device as MREF_SENSE, so the DAC master gets its current
XMMASTER_COPY master ref_r vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=80 ad=56 as=57.5 pd=22.4 ps=33
* two DAC units
XMMASTER master master vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=4.58 ps=4.58

* enable
* minimum size switches, no DC current when on
XMEN_REF_P ref_p en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMEN_REF_A ref_a en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMEN_MASTER master en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMEN_VBPS vb_ps en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMEN_VBDRV vb_drv en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* DAC base and bits
* 34 units. With the 2 percent LSB codes 0 to 31 span 0.68 to 1.30 of code 16
XMDAC_BASE base_d master vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=34 mult=34 ad=1.16 as=1.16 pd=4.58 ps=4.58
* series switch, Ron below 1 kohm at the unit current
XMSW_BASE vb_ps en_b base_d vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
* pfet units 4/1: L 1 for low DIBL and 4 um2 each for matching
XMDAC4 bit4_d master vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=16 mult=16 ad=1.16 as=1.16 pd=4.58 ps=4.58
* switch widths scale with the bit weight
XMSW4 vb_ps dac4_b bit4_d vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMDAC3 bit3_d master vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=8 mult=8 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMSW3 vb_ps dac3_b bit3_d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMDAC2 bit2_d master vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMSW2 vb_ps dac2_b bit2_d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMDAC1 bit1_d master vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMSW1 vb_ps dac1_b bit1_d vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XMDAC0 bit0_d master vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMSW0 vb_ps dac0_b bit0_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1

* vb_ps diode
* 12 fingers of 5/0.15: 1:20 of the bottom stack device, 300 uA at nominal
XMVBPS vb_ps vb_ps vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=6 mult=6 ad=1.4 as=2.9 pd=10.56 ps=21.16

* vb_drv gets its own copy of the DAC, switched by the same bits, so the
* driver follows the trimmed current through L 1 pfets only.
* vb_drv DAC copy
* 5.2/1 units: 1.25x the DAC units less the Vgs offset of the 2-finger diode, 375 uA at nominal
XMDRV_BASE drv_base_d master vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 nf=1 m=34 mult=34 ad=1.508 as=1.508 pd=5.78 ps=5.78
* switches as in the vb_ps DAC, 1.2x wider
XMSWD_BASE vb_drv en_b drv_base_d vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMDRV4 drv4_d master vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 nf=1 m=16 mult=16 ad=1.508 as=1.508 pd=5.78 ps=5.78
XMSWD4 vb_drv dac4_b drv4_d vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=5.38 ps=5.38
XMDRV3 drv3_d master vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 nf=1 m=8 mult=8 ad=1.508 as=1.508 pd=5.78 ps=5.78
XMSWD3 vb_drv dac3_b drv3_d vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=2.98 ps=2.98
XMDRV2 drv2_d master vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 nf=1 m=4 mult=4 ad=1.508 as=1.508 pd=5.78 ps=5.78
XMSWD2 vb_drv dac2_b drv2_d vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=1.78 ps=1.78
XMDRV1 drv1_d master vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 nf=1 m=2 mult=2 ad=1.508 as=1.508 pd=5.78 ps=5.78
XMSWD1 vb_drv dac1_b drv1_d vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.18 ps=1.18
XMDRV0 drv0_d master vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 nf=1 ad=1.508 as=1.508 pd=5.78 ps=5.78
XMSWD0 vb_drv dac0_b drv0_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
* 2 fingers of 5/0.15: 1:16 of the driver
XMVBDRV vb_drv vb_drv vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16

.ends pa_bias
