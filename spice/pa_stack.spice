* pa_stack: four-stack power stage

.subckt pa_stack g1 vb_ps d4 s2 s3 s4 g2 g3 g4 a1 a2 a3 w2 w3 w4 vps vss vss_ps ladder_en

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
* About 8.5 ohm (12 strips) in series with the bottom gate. It also damps the
* interstage tank, so fewer ohms buy gain at the cost of the driver's peak at ff_cold:
* 14 strips instead of 10 gave 0.64 dB more gain at the ff, 85 C, 1.62 V, 2.7 V
* crossing and 70 mV more driver peak.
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
XRS1K g1 g1i vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1L g1 g1i vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51

* gate RF networks
* Each gate's series resistor sets how firmly it is held, and with it that device's
* share of d4's swing. Gates 2 to 4 once took 25, 45 and 45 ohm for K at ss_cold,
* which left devices 2 and 3 with a fifth of the swing each. The output network's
* second-harmonic trap and low-pass section now hold K, so the resistors are cut to
* 6, 25 and 25 ohm and every device carries 0.25 to 0.27 of d4's swing at ss_hot.
* 4 pF: enough to ground gate 2, small enough for a 4 ns tap time constant
XRG2A g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2B g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2C g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2D g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2E g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2F g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2G g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2H g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2I g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2J g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2K g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2L g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2M g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2N g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2O g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG2P g2 n2 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XC2 n2 vss_ps sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
* 1.2 pF, larger values cost K margin near 3.5 GHz
XRG3A g3 n3 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG3B g3 n3 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG3C g3 n3 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG3D g3 n3 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XC3 n3 vss_ps sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
* 0.3 pF: with 0.5 pF the top device took 0.30 of the swing at ss_hot
XRG4A g4 n4 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG4B g4 n4 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG4C g4 n4 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XRG4D g4 n4 vss_ps sky130_fd_pr__res_high_po w=5.73 l=0.51
XC4 n4 vss_ps sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10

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
XD1 t1 t1 foot vss_ps sky130_fd_pr__nfet_01v8 w=30 nf=6 l=0.15 ad=4.2 as=5.7 pd=31.68 ps=42.28
XR1 t1 a1 vss_ps sky130_fd_pr__res_high_po w=2.85 l=1.8
XD2 g2 g2 a1 a1 sky130_fd_pr__nfet_01v8 w=30 nf=6 l=0.15 ad=4.2 as=5.7 pd=31.68 ps=42.28
XR2 g2 a2 vss_ps sky130_fd_pr__res_high_po w=2.85 l=1.8
XD3 g3 g3 a2 a2 sky130_fd_pr__nfet_01v8 w=30 nf=6 l=0.15 ad=4.2 as=5.7 pd=31.68 ps=42.28
XR3 g3 a3 vss_ps sky130_fd_pr__res_high_po w=2.85 l=1.8
XD4 g4 g4 a3 a3 sky130_fd_pr__nfet_01v8 w=30 nf=6 l=0.15 ad=4.2 as=5.7 pd=31.68 ps=42.28
XR4 g4 head vss_ps sky130_fd_pr__res_high_po w=2.85 l=1.8

* ladder switches
* With en low the ladder opens at both ends, the vps end first. Opened at its foot alone,
* R4 pulls g4 to vps and the gates and sources below follow it up, to 2.3 V across MN1
* at ff_cold. Opened at its foot first, for the 0.26 to 0.38 us that the head switch takes
* to turn off, it took M1 to 2.06 V at ff_hot, so the foot's gate is fg, delayed below.
* 20 um foot: 17 mV at the ladder's current at ff_hot
XMF foot fg vss vss_ps sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.8 as=4.3 pd=21.12 ps=31.72
* about 500 kohm: sets the open foot's level, which leakage alone left drifting
XRF foot vss vss_ps sky130_fd_pr__res_high_po w=0.35 l=500
* 200 um head: 3 to 9 mV across it with the drive below
XMH head hg vps vps sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* head switch drive
* A chain from vps to vss whose gates sit on the quiet taps q3 and q4, so that no
* device sees more than about vps/2 in either state and the head switch stays off
* while vdd is absent. When on, XRDA and XRDB set the head switch's Vsg to 0.625 of
* vps less y (1.2 V at ss_cold, 1.5 V at ff), and XRC lifts x so that MN2's gate
* never sees more than about 1.7 V. With en low, x sits on s4 through XRX and xn on
* s23, halfway from s2 to s3, through XRN, because leakage alone leaves them drifting.
* The sources rise towards their gates' on levels for the 0.3 us that the head takes to
* turn off, and xn on s3 followed to 2.1 V across MN1 at ff_hot. A pfet follower from q3 in
* place of XRDB left the head switch at 0.6 V, off at ss_cold.
XRDA vps hg vss_ps sky130_fd_pr__res_high_po w=0.35 l=625
XRDB hg y vss_ps sky130_fd_pr__res_high_po w=0.35 l=375
XMN2 y q4 x vss_ps sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRC x xm vss_ps sky130_fd_pr__res_high_po w=0.35 l=250
XMN3 xm q3 xn vss_ps sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN1 xn ladder_en vss vss_ps sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRX x s4 vss_ps sky130_fd_pr__res_high_po w=0.35 l=1000
XRN xn s23 vss_ps sky130_fd_pr__res_high_po w=0.35 l=500
* 2 Mohm in quarters, loaded by gates alone. The taps must not follow the stack:
* drawn from s2 to s4, they sagged with the stack off and held the head switch open.
XRQ4 vps q4 vss_ps sky130_fd_pr__res_high_po w=0.35 l=500
XRQ3 q4 q3 vss_ps sky130_fd_pr__res_high_po w=0.35 l=500
XRQ2 q3 q2 vss_ps sky130_fd_pr__res_high_po w=0.35 l=500
XRQ1 q2 vss_ps vss_ps sky130_fd_pr__res_high_po w=0.35 l=500

* foot switch delay
* fg rises with ladder_en through XMFP, a diode from ladder_en, within nanoseconds, and
* falls through about 0.9 Mohm into 1 pF: it passes 0.5 V 1.2 to 1.7 us after ladder_en
* falls, when the head switch has been off for at least 0.9 us. At power-up the diode
* leaves fg a threshold below ladder_en, and the resistor brings it the rest of the way.
* 2 um: charges the 1 pF within 5 ns from the enable's inverter
XMFP ladder_en ladder_en fg vss_ps sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFD ladder_en fg vss_ps sky130_fd_pr__res_high_po w=0.35 l=1000
XCFD fg vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* off-state divider
* Unswitched, about 1 Mohm from vps in quarters on s2 to s4, and each gate on its own
* source through 500 kohm, so that every intermediate node has a DC path however
* little the devices leak at -40 C. With the ladder open its diodes still join the
* gates, which then settle between the taps, below 1.8 V on every device.
XRS4 vps s4 vss_ps sky130_fd_pr__res_high_po w=0.35 l=250
XRS3 s4 s3 vss_ps sky130_fd_pr__res_high_po w=0.35 l=250
* s2 to s3 in halves, for the drive's xn
XRS2A s3 s23 vss_ps sky130_fd_pr__res_high_po w=0.35 l=125
XRS2B s23 s2 vss_ps sky130_fd_pr__res_high_po w=0.35 l=125
XRS1 s2 vss_ps vss_ps sky130_fd_pr__res_high_po w=0.35 l=250
XRH2 g2 s2 vss_ps sky130_fd_pr__res_high_po w=0.35 l=500
XRH3 g3 s3 vss_ps sky130_fd_pr__res_high_po w=0.35 l=500
XRH4 g4 s4 vss_ps sky130_fd_pr__res_high_po w=0.35 l=500

.ends pa_stack
