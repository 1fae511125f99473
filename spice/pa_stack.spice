* pa_stack: four-stack power stage

.subckt pa_stack g1 vb_ps d4 s2 s3 s4 g2 g3 g4 a1 a2 a3 w2 w3 w4 vps vss vss_ps

* stacked devices
* The kit's nfet_01v8 drops mult= from its current (its M line has no m), so the width
* comes from m=120. mult=120 stays only so that the mismatch draw sees the whole area.
* 1200 um each: Psat at ss_hot with 0.45 V at g1, 5 um fingers
XM1 s2 g1i vss_ps vss_ps sky130_fd_pr__nfet_01v8 w=10 nf=2 l=0.15 m=120 mult=120 ad=1.4 as=2.9 pd=10.56 ps=21.16
XM2 s3 g2 s2 s2 sky130_fd_pr__nfet_01v8 w=10 nf=2 l=0.15 m=120 mult=120 ad=1.4 as=2.9 pd=10.56 ps=21.16
XM3 s4 g3 s3 s3 sky130_fd_pr__nfet_01v8 w=10 nf=2 l=0.15 m=120 mult=120 ad=1.4 as=2.9 pd=10.56 ps=21.16
XM4 d4 g4 s4 s4 sky130_fd_pr__nfet_01v8 w=10 nf=2 l=0.15 m=120 mult=120 ad=1.4 as=2.9 pd=10.56 ps=21.16

* deep n-well feeds
* Each deep n-well of devices 2 to 4 (w2 to w4) sits at its own drain's DC through about
* 11 kohm, far above the 110 ohm of its junctions at 2.4 GHz, so at RF the p-well and
* substrate junctions sit in series instead of across Vds.
XRW2 w2 s3 vss_ps sky130_fd_pr__res_high_po w=0.35 l=10
XRW3 w3 s4 vss_ps sky130_fd_pr__res_high_po w=0.35 l=10
XRW4 w4 d4 vss_ps sky130_fd_pr__res_high_po w=0.35 l=10

* bottom gate
* About 180 ohm, the same resistor as the replica gate. It must stay low because the
* driver's drain DC drops under drive and steps g1 down through the divider; this
* feed brings g1 back in about 3 RF cycles.
XRB g1 vb_ps vss_ps sky130_fd_pr__res_high_po w=5.73 l=1.86
* 20 pF: vb_ps quiet at RF, so the low feed does not leak g1's swing into the bias
XCVB vb_ps vss_ps sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* bottom gate damping
* About 10 ohm in series with the bottom gate, with about 25 ohm at gate 2. Without
* them K goes negative from 2.5 to 10 GHz through the vss_ps bond. Twice these values
* were needed before the two grounds were tied at RF, and cost 2.5 dB of Psat.
XRS1A g1 g1i vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1B g1 g1i vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1C g1 g1i vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1D g1 g1i vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1E g1 g1i vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1F g1 g1i vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1G g1 g1i vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1H g1 g1i vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1I g1 g1i vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1J g1 g1i vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51

* gate RF networks
* 4 pF: enough to ground gate 2, small enough for a 4 ns tap time constant
XRG2A g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2B g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2C g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2D g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XC2 n2 vss_ps sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
* 1.2 pF, larger values cost K margin near 3.5 GHz
* Gates 3 and 4 take two resistors each (about 45 ohm), not four. With the well
* junctions in place, four left K at -0.3 near 4.6 GHz at ss_cold.
XRG3A g3 n3 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG3B g3 n3 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XC3 n3 vss_ps sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
* 0.5 pF, same limit
XRG4A g4 n4 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG4B g4 n4 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XC4 n4 vss_ps sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* gate ladder
* Four equal slots of diode plus resistor between vps and vss put the slot points at
* exactly vps/4 steps, and each gate sits one diode Vgs above its slot point. The string
* carries (vps - 4 Vgs)/(4 R), so the diodes run at the stack's 5 uA/um only near tt.
* At ss four Vgs at that density (2.8 to 3.2 V) exceed vps, so the diodes starve and
* the gates sit low: at ss_cold device 1 loses about 120 mV and device 4 gains 80 mV.
* At ff the string runs at over twice the density, 290 to 390 uA. A larger R that holds
* ff within 150 uA starves ss further and cost 0.3 dB of Psat at ss_hot.
* D2 to D4 sit in their own deep n-wells with the p-well on their source, like M2 to M4.
* 30 um diodes: 122 uA at tt on the drawn cell, 4 uA/um
XD1 t1 t1 vss vss_ps sky130_fd_pr__nfet_01v8 w=30 nf=6 l=0.15 ad=4.2 as=5.7 pd=31.68 ps=42.28
XR1 t1 a1 vss_ps sky130_fd_pr__res_high_po w=2.85 l=1.8
XD2 g2 g2 a1 a1 sky130_fd_pr__nfet_01v8 w=30 nf=6 l=0.15 ad=4.2 as=5.7 pd=31.68 ps=42.28
XR2 g2 a2 vss_ps sky130_fd_pr__res_high_po w=2.85 l=1.8
XD3 g3 g3 a2 a2 sky130_fd_pr__nfet_01v8 w=30 nf=6 l=0.15 ad=4.2 as=5.7 pd=31.68 ps=42.28
XR3 g3 a3 vss_ps sky130_fd_pr__res_high_po w=2.85 l=1.8
XD4 g4 g4 a3 a3 sky130_fd_pr__nfet_01v8 w=30 nf=6 l=0.15 ad=4.2 as=5.7 pd=31.68 ps=42.28
XR4 g4 vps vss_ps sky130_fd_pr__res_high_po w=2.85 l=1.8

.ends pa_stack
