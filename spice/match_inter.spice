* match_inter: driver load and coupling to g1

.subckt match_inter dd g1 vdd vss vss_ps

* feed resistor
* About 155 ohm in four pieces. Under drive the driver's mean current rises and the
* extra drop here lowers the drain, which sets the clip level. The driver's peak at
* ff_cold follows the drain's DC, so this value holds it near 1.88 V now that the
* stack's bottom gate damps the tank less (137 ohm gave 2.01 V).
XRF1 vdd vf vss sky130_fd_pr__res_high_po w=5.73 l=9.67
XRF2 vdd vf vss sky130_fd_pr__res_high_po w=5.73 l=9.67
XRF3 vdd vf vss sky130_fd_pr__res_high_po w=5.73 l=9.67
XRF4 vdd vf vss sky130_fd_pr__res_high_po w=5.73 l=9.67

* cold end decoupling
* 7.2 pF: 9 ohm at 2.4 GHz
XCF1 vf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 vf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3 vf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4 vf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* feed coil
* 3.3 nH, Q of 10: resonates the larger divider and the g1 gate at 2.4 GHz
lfeed vf nfeed 3.3n
rfeed nfeed dd 4.976

* divider into g1
* 5.7 pF series: more of the clipped drain swing reaches g1, which the well junctions
* and the core's wiring now need at ss_hot
XCS1 dd g1 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCS2 dd g1 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCS3 dd g1 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* 0.29 pF shunt: fine trim of the ratio
XCP g1 vss_ps sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ground tie
* 78 pF between the two grounds closes the g1 charging loop (driver source on vss,
* stack source on vss_ps) on chip. Without it that current crosses both ground bonds,
* and the bounce on vss rectifies in the vb_ps diode and pulls the stack's bias down.
* Half of it left a K of 1.03 near 1.1 GHz at ff_cold.
XCGT1 vss vss_ps sky130_fd_pr__cap_mim_m3_1 w=140 l=140
XCGT2 vss vss_ps sky130_fd_pr__cap_mim_m3_1 w=140 l=140

.ends match_inter
