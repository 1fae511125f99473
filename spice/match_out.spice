* match_out: stack drain to 50 ohm output

.subckt match_out d4 rf_out vps vss

* choke and its return
* 4.5 nH tunes out d4's capacitance and the second-harmonic trap's at 2.4 GHz. Its
* parallel loss (Q of 10, about 680 ohm) is the largest share of the network's loss,
* which is why no other shunt capacitor sits at d4.
lchoke vps nchoke 4.5n
rchoke nchoke d4 6.786
* 40 pF beside the choke's cold end: its RF current returns here to the stack's
* ground instead of through the damped decoupling below. With 20 pF about half of
* it still went through the damping, and the network lost 0.61 dB at Psat at tt
* against 0.54 dB now.
XCRET1 vps vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCRET2 vps vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* second-harmonic trap
* 4 nH and 0.255 pF, about 5.0 GHz at typical. The MIM corners move it from 4.7 GHz
* (ss) to 5.3 GHz (ff), so it is centred above 2f0 to favour the slow corners.
* At 2.4 GHz it loads d4 like 0.33 pF.
ltrap2 d4 ntrap2 4n
rtrap2 ntrap2 ntrap2c 6.032
XCT2 ntrap2c vss sky130_fd_pr__cap_mim_m3_1 w=11.14 l=11.14

* low-pass L-section and DC block
* 1.2 nH in series (less the DC block's 3.3 ohm) and 0.44 pF across the load present
* about 45 ohm at d4, the stack's best load at ss_hot
lseries d4 nseries 1.2n
rseries nseries nseriesc 1.810
* 20 pF DC block
XCB nseriesc rf_out sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
* 0.44 pF
XCSH rf_out vss sky130_fd_pr__cap_mim_m3_1 w=14.72 l=14.72

* damped vps decoupling
* 60 pF behind about 6 ohm damps the 1 nH supply bond against the return
* capacitor. 40 pF behind 8 ohm left K at 1.15 near 0.8 GHz at ff_cold.
XRD1 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD2 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD3 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD4 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD5 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD6 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD7 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD8 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD9 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD10 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD11 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD12 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD13 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD14 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD15 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD16 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRD17 vps nd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XCDD nd vss sky130_fd_pr__cap_mim_m3_1 w=173.06 l=173.06

.ends match_out
