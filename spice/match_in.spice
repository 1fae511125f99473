* match_in: rf_in to driver gate

.subckt match_in rf_in gd vb_drv vss

* DC block and series coil
* about 3.18 pF: DC block, 21 ohm at 2.4 GHz
XCB1 rf_in nb sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCB2 rf_in nb sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* 3 nH, Q of 10: with the block, tunes out the gate and Miller capacitance
linput nb ninput 3n
rinput ninput gd 4.524

* gate shunt
* About 120 ohm to vb_drv. It sets the real part for S11 and keeps the gate swing at
* full drive near 0.7 V, so the driver's Vgs stays under 1.8 V. A larger value buys
* gain but costs S11 and Rollett K at ff_cold. 110 ohm left only 0.24 dB of margin
* on the 15 dB gain at the ff, 85 C, 1.62 V, 2.7 V crossing.
XR1 gd vb_drv vss sky130_fd_pr__res_high_po w=5.73 l=3.0
XR2 gd vb_drv vss sky130_fd_pr__res_high_po w=5.73 l=3.0

* vb_drv decoupling
* 3.6 pF: 18 ohm at 2.4 GHz against the 120 ohm shunt
XCD1 vb_drv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 vb_drv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends match_in
