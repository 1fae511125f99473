* pa_bias: flat reference, cascoded 5-bit DAC, vb_ps loop on a reference device, vb_drv
.subckt pa_bias vdd vss vss_ps en dac4 dac3 dac2 dac1 dac0 s2 vb_ps vb_drv stack_en

* logic restore
Xen_inv en en_b vdd vss inv
Xen_buf en_b en_on vdd vss inv
Xdac4_inv dac4 dac4_b vdd vss inv
Xdac4_buf dac4_b dac4_on vdd vss inv
Xdac3_inv dac3 dac3_b vdd vss inv
Xdac3_buf dac3_b dac3_on vdd vss inv
Xdac2_inv dac2 dac2_b vdd vss inv
Xdac2_buf dac2_b dac2_on vdd vss inv
Xdac1_inv dac1 dac1_b vdd vss inv
Xdac1_buf dac1_b dac1_on vdd vss inv
Xdac0_inv dac0 dac0_b vdd vss inv
Xdac0_buf dac0_b dac0_on vdd vss inv

* late enable
* The reference, vb_drv and the ladder switches follow en about 60 ns after vb_ps.
* When the driver and the stack were cut together, the driver's drain rose within
* 10 ns, its step reached g1 through the series capacitors, and the stack drew 50 to
* 60 mA for 10 ns at ff_cold. With vb_ps down first the step finds the stack off.
* about 100 kohm and 0.8 pF
XRLATE en_b late_rc vss sky130_fd_pr__res_high_po w=0.35 l=100
XCLATE late_rc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xlate_inv late_rc en_late vdd vss inv
Xlate_buf en_late en_late_b vdd vss inv
Xstack_buf en_late_b stack_en vdd vss inv

* The master carries the two resistor currents themselves: the follower brings
* Vgs/R down from pg, and the PTAT device's cascode brings its source-resistor
* current. Their sum is flat within 0.3% from -40 to 85 C when the two are
* about equal at 25 C.

* CTAT branch: Vgs/R
* 400/1 in weak inversion, so ref_r stays near 0.57 V at ss cold
XMCTAT ctat_d ref_r vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8
* body on source in its own deep n-well, so ctat_d stays low at ss cold
XMFOLLOW pg ctat_d ref_r ref_r sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
* follower well junctions
* The deep n-well sits on vdd. Areas are estimated for one row of 20 fingers inside the
* rings of pa_stack's ladder diodes: p-well 240.86 um^2 and 67.12 um, deep n-well
* 314.24 um^2 and 75.36 um. As in pa_stack_wells, each junction gets an area of 1e-6 um^2
* and carries its bottom capacitance in perim (kit cj/cjsw of 1.04 um for pw2dn and
* 0.096 um for ps2dn), because the kit's series resistance over the real area stalls ngspice.
XPWFOLLOW ref_r vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=318
XDNFOLLOW vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-6 perim=106
XRCTAT ref_r vss vss sky130_fd_pr__res_high_po w=0.69 l=89.8
* cascoded feed of four units: uncascoded, the 0.15 um feed moved ref_r 28 mV over the vdd range
XMCTAT_FEED ctat_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 m=4 mult=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMCTAT_FEED_C ctat_d pc ctat_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 m=4 mult=4 ad=2.32 as=4.64 pd=16.58 ps=33.16

* PTAT branch: weak-inversion pair at 1:8
XMPTAT_A na na vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMPTAT_B ptat_d na ptat_s vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 m=8 mult=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRPTAT ptat_s vss vss sky130_fd_pr__res_high_po w=0.69 l=8.19
* cascode from ctat_d, so the drain of XMPTAT_B does not follow vdd
XMPTAT_CAS pg ctat_d ptat_d vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* cascoded feed of four units
XMPTAT_FEED ptat_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 m=4 mult=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPTAT_FEED_C na pc ptat_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 m=4 mult=4 ad=2.32 as=4.64 pd=16.58 ps=33.16

* master
* Every unit is 16/0.15 at about 0.25 uA/um, so pg stays 0.75 V above vss at ss cold
* and the follower keeps its drain headroom. Master and units all sit at the same
* 0.25 V of Vsd under their cascodes, whatever vdd and the output do.
XMMASTER master_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 m=6 mult=6 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMMASTER_C pg pc master_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 m=6 mult=6 ad=2.32 as=4.64 pd=16.58 ps=33.16

* cascode bias
* about 0.22 V on XRCAS at one unit current from the PTAT branch. The unit Vsd must
* stay under the unit Vsg less the master cascode's own saturation (0.45 V at ff hot).
XRCAS vdd cas_s vss sky130_fd_pr__res_high_po w=0.35 l=54
XMCAS_DIODE pc pc cas_s vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* a quarter of the PTAT diode: one unit current
XMCAS_SINK pc na vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* About 1 Mohm. Without it pc can rest at vdd with every cascode off, the PTAT
* branch unfed and the follower pulling pg to ground.
XRCAS_LEAK pc leak_x vss sky130_fd_pr__res_high_po w=0.35 l=1000

* start-up
* two units against a bleed of at most 4 uA
XMSTART_SENSE start_s pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 m=2 mult=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMSTART_BLEED start_s en_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSTART_HOLD start_s en_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pushes ctat_d up until the follower draws current from pg
XMSTART_KICK ctat_d start_s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable
XMEN_PG pg en_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN_CTAT ctat_d en_late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN_PTAT na en_late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4/0.15: takes the 20 pF of vb_ps below 0.4 V within about 20 ns at ff_cold
XMEN_VBPS vb_ps en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loop amplifier parked: its output pfet once held a path from vdd into vb_ps with en low
XMEN_OTA_M ota_m en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN_OTA_BIAS ota_bias en_late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN_OTA_TAIL ota_tail en_late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN_REF ref_d en_late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cascode gates parked at vdd: parked low, the units leaked 15 uA at ff_hot. For the
* 60 ns between en and the late enable the pair below pulls them down, because the
* 10 pF on pc otherwise took 3.5 us more to come down at ss_cold.
XMEN_PC pc en_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKICK_PC pc en_on kick_x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKICK_LATE kick_x en_late_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the bleed opened with en low
XMEN_LEAK leak_x en_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN_VBDRV vb_drv en_late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC base
* 45 units: one LSB is 1.7% of the output at code 15 and 2.1% at code 3. The
* 25 C codes must span the resistor corners and the reference device's mismatch,
* which took codes 1 to 31 with 50 units.
XMDAC_BASE base_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 m=45 mult=45 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMDAC_BASE_C ref_d pc base_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 m=45 mult=45 ad=2.32 as=4.64 pd=16.58 ps=33.16

* DAC bits
* A bit is switched at its cascode gate: pc when on, vdd when off. Series switches
* in the output would need a pfet Vsg that the output node cannot give at ss cold.
XMDAC4 bit4_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 m=16 mult=16 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMDAC4_C ref_d gate4 bit4_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 m=16 mult=16 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPASS4 gate4 dac4_on pc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF4 gate4 dac4_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDAC3 bit3_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 m=8 mult=8 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMDAC3_C ref_d gate3 bit3_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 m=8 mult=8 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPASS3 gate3 dac3_on pc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF3 gate3 dac3_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDAC2 bit2_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 m=4 mult=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMDAC2_C ref_d gate2 bit2_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 m=4 mult=4 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPASS2 gate2 dac2_on pc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF2 gate2 dac2_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDAC1 bit1_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 m=2 mult=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMDAC1_C ref_d gate1 bit1_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 m=2 mult=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPASS1 gate1 dac1_on pc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF1 gate1 dac1_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDAC0 bit0_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMDAC0_C ref_d gate0 bit0_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPASS0 gate0 dac0_on pc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF0 gate0 dac0_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference device
* 12 fingers of 5/0.15: 1:20 of the bottom stack device, source on vss_ps like it
XMREF ref_d vb_ps vss_ps vss_ps sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=6 mult=6 ad=1.45 as=2.9 pd=10.58 ps=21.16

* s2 low-pass
* about 100 kohm and 1.4 pF: 140 ns
XRS2 s2 s2_f vss sky130_fd_pr__res_high_po w=0.35 l=107
XCS2 s2_f vss_ps sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* loop amplifier
* The pair runs near 0.04 uA/um, so its tail still has 0.1 V at s2 0.65 V (ss cold).
* A 4 uA tail slews the 20 pF on vb_ps to 0.8 V in about 4 us.
* Cascoded like the units. Uncascoded, this 0.15 um feed gave the tail 3 to 90 uA
* over the corners and the loop 5 to 91 MHz.
XMOTA_FEED ota_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMOTA_FEED_C ota_bias pc ota_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMOTA_BIAS ota_bias ota_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMOTA_TAIL ota_tail ota_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMOTA_IN_REF ota_m ref_d ota_tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMOTA_IN_S2 vb_ps s2_f ota_tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMOTA_LOAD ota_m ota_m vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMOTA_OUT vb_ps ota_m vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vb_drv copy
* 20/0.15 units beside the DAC's, on the same cascode gates, 1.25 times their width.
* 42 base units against the DAC's 45 give about 375 uA at mid-code.
XMDRV_BASE drv_base_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 m=42 mult=42 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDRV_BASE_C vb_drv pc drv_base_x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 m=42 mult=42 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDRV4 drv4_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 m=16 mult=16 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDRV4_C vb_drv gate4 drv4_x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 m=16 mult=16 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDRV3 drv3_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 m=8 mult=8 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDRV3_C vb_drv gate3 drv3_x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 m=8 mult=8 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDRV2 drv2_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 m=4 mult=4 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDRV2_C vb_drv gate2 drv2_x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 m=4 mult=4 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDRV1 drv1_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 m=2 mult=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDRV1_C vb_drv gate1 drv1_x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 m=2 mult=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDRV0 drv0_x pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDRV0_C vb_drv gate0 drv0_x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 2 fingers of 5/0.15: 1:16 of the driver
XMVBDRV vb_drv vb_drv vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends pa_bias
