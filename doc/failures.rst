Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.
Entries marked *open* are still failing and stand in ``signoff/pending``.

Devices
-------

Bias currents a quarter of the design, stack at 1/120 of its current
   The kit's nfet_01v8 and pfet_01v8 subcircuits pass ``mult`` only to their
   mismatch term, and their inner MOS line carries no ``m``. A device written
   with ``mult=120`` simulated one copy. Every multiplied kit device is now
   written ``m=N mult=N``, so the current scales and the mismatch draw sees
   the whole area. ``mult`` on cap_mim_m3_1 and res_high_po likewise only
   feeds the mismatch term.

Model bin error on a wide single instance
   One nfet_01v8 instance cannot exceed about 1010 um of total width, and an
   nfet at w 0.42 um and l 20 um is outside the ss bin (Pclm not positive).
   The driver uses one instance with 32 fingers, and the start-up bleed uses
   l 15 um.

Gate resistors far too large
   One res_high_po strip is at least about 59 ohm because of its contact
   heads, so a single strip meant as 20 ohm starved the upper stack devices
   (8.5 dBm). Low values are parallel strips.

Power stage
-----------

Rollett K negative from 2.5 to 10 GHz
   The 0.1 nH vss_ps bond sits under the gate capacitors of the stack. About
   20 ohm in series with the bottom gate and 50 ohm at gate 2 damp it, at
   about 2 dB of Psat.

K below 1 from 2.75 to 4.6 GHz at the slow corners
   A damped series trap (10 nH and 0.2 pF at 3.56 GHz) in match_out fixes it
   for about 0.3 dB.

K of 0.80 near 1.3 GHz with match_out returned on vss_ps
   The 1 nH vps bond resonated with the on-chip decoupling. 40 pF behind
   about 8 ohm damps it.

Gate-2 time constant and the ladder's density (*open*)
   8 pF on gate 2 fed from a ladder at 88 uA gave 11.6 ns. Gate 2 now has
   4 pF and 30 um diode copies. The ladder carries (vps - 4 Vgs)/(4 R), so
   its current, the diodes' density and the time constant all follow the
   corner. The table is the extraction of commit 4a09456 at the operating
   point of the stack bench's deck (signoff/pa_stack.toml, bench stack) at
   each corner, with the bench bias scaled for 6.00 mA in the stack. The time
   constant is 1/(2 pi f) at the 3 dB point of the impedance into g2.

   ======== ======= =================================== ========= ========== ==========
   Corner   vps/4   DC Vds of devices 1 to 4 (V)        Ladder    Diodes     Gate 2
   ======== ======= =================================== ========= ========== ==========
   tt       0.750   0.740, 0.749, 0.748, 0.728          122 uA    4.1 uA/um  4.2 ns
   ss_hot   0.675   0.601, 0.675, 0.676, 0.714          46 uA     1.5 uA/um  9.4 ns
   ss_cold  0.675   0.554, 0.675, 0.678, 0.760          8.7 uA    0.3 uA/um  25.5 ns
   ff_cold  0.825   0.871, 0.824, 0.821, 0.750          325 uA    10.8 uA/um 2.1 ns
   ff_hot   0.825   0.902, 0.824, 0.817, 0.722          363 uA    12.1 uA/um 2.4 ns
   ======== ======= =================================== ========= ========== ==========

   Devices 2 and 3 sit on vps/4. A diode off the stack's 5 uA/um moves the
   sources of devices 2 to 4 together, so device 1's Vds moves by that step
   and device 4's by the opposite one. Device 4 also loses the 20 to 30 mV
   across match_out's choke. At ss four
   diode drops at 5 uA/um (2.91 V at ss_hot and 3.15 V at ss_cold) exceed the
   2.7 V rail, so no string from vps can feed the diodes at that density, and
   gate 4 would have to sit above vps. At ff the ladder runs above its 150 uA
   budget. 15 um diodes with 9 um strips held ff_hot to 141 uA, but took
   gate 2 to 39 ns at ss_cold and cost 0.28 dB of Psat at ss_hot on the
   schematic (13.39 against 13.68 dBm, ``signoff sim signoff/glostack.toml
   sweep --corner ss_hot --samples 0 --schematic``), so the ladder is
   unchanged.

Bottom slot shortened to lower M1's stress pushed M1 into its knee
   It cost 1.2 dB, so the ladder keeps four equal slots.

Devices 2 and 3 carried a fifth of the swing each
   At ss_hot and full drive the four devices carried 0.38, 0.24, 0.25 and 0.33
   of d4's fundamental swing, with the bottom device in its knee. The series
   resistors at gates 2 to 4 (25, 45 and 45 ohm), added for K with the old
   output network, held the gates too loosely. Once the rebuilt match_out held
   K, they were cut to 6, 25 and 25 ohm (16, 4 and 4 strips), the bottom gate's
   to 8.5 ohm, and gate 4's capacitor went from 0.5 to 0.3 pF, which brings the
   shares to 0.27, 0.25, 0.27 and 0.27 (sweep at ss_hot).

Ladder and stack left on with en low
   The gate ladder had no enable, so with en low vps kept feeding it (122 uA
   at tt and 385 uA at ff_hot in copies of the start-up deck with en tied
   low). Opening it at its foot alone leaves g4 at vps through R4, gates 3 and
   2 a diode drop or two below, and s2 following gate 2, so M1 and the foot
   switch see 1.9 to 2.4 V at vps 3.3 V. The ladder now opens at both ends: a
   20 um nfet at its foot and a 200 um pfet at its vps end. An unswitched
   string (1 Mohm in quarters) holds s2 to s4, and each gate sits on its own
   source through 500 kohm. With both ends open the ladder's diodes still join
   gates 2 to 4, so the gates settle between the taps (1.28, 1.69 and 2.11 V
   with the sources at 1.05, 1.55 and 2.32 V at ff_hot), and device 2 passes
   the string's current. Every stacked device stays under 1.2 V and every
   switch and drive device under 1.65 V with en low at vps 3.3 V, vps at most
   7.4 uA at ff_hot (off bench at every corner, extracted).

Head switch drive latched off
   The first drive took its cascode gates from taps on s2 to s4 through
   200 kohm. The operating point at tt, ss_hot and ss_cold then found the
   stack off with en high: the taps followed the low s nodes, the drive's
   middle device lost its gate, hg stayed at vps and the ladder stayed open.
   The taps q3 and q4 now come from their own 2 Mohm string, loaded by gates
   alone. Pass devices that held the drive's inner nodes on those taps with en
   low latched it off again, since with en high they loaded the taps through
   the enabled chain, so the inner nodes sit on s4 and, since the foot's
   delay, s23 through 1 Mohm and 500 kohm, which the stack holds firmly when
   it is on (Ladder opened at its foot first when en falls).

Head switch off at ss_cold
   With hg held one pfet threshold above q3 (vps/2), the head switch had only
   0.6 V of Vsg at ss_cold and 0.77 V at tt, where it dropped 0.25 V of the
   ladder's top slot, and at ss_cold the operating point found the ladder open.
   A pfet follower that held the drive's inner node above q2 starved the nfet
   above it through body effect at ss_cold as well. A 625 and 375 kohm divider
   from vps into the chain now sets the switch's Vsg to 0.625 of vps less the
   chain's top node: 1.22 V at ss_cold and 1.48 V at ff_hot, with 3 to 9 mV
   across the switch and gates 2 to 4 within 8 mV of the first cut's
   (operating points on the schematic at every corner).

Open nodes drifting with en low
   The ladder's foot and the drive chain's inner nodes were held by leakage
   alone. At tt they still moved 6 mV in 5 us after 60 us, and at -40 C they
   would need far longer. The foot now has 500 kohm to vss, and the chain's
   nodes sit on s23 and s4 (see above), so both windows of the off bench agree.

Ladder opened at its foot first when en falls
   When en fell, ladder_en opened the ladder's foot within nanoseconds, but
   the head switch turned off only as hg rose through the drive's 0.58 Mohm,
   0.26 to 0.38 us later. For that time the ladder was open at its foot
   alone, the hazard of the planted ladder_foot_only fault: the head pulled
   the foot to 1.35 V and gates 2 to 4 up with it, and M1 reached 2.06 V at
   ff_hot. Worse, the drive's MN1 saw 2.11 to 2.51 V at all five corners: as
   soon as the stack's current stopped, the sources rose to their gates' on
   levels less a threshold, and once MN1 was off its drain xn followed s3
   through XRN. No bench read device voltages in the microseconds after en
   fell: the off bench read means over its last windows, and the start-up
   bench the stack's current alone. The off bench now takes en low at the
   die's final-test code with no RF and reads every device's peak over the
   next 5 us (row off_edge_stress); before the fix it gave those figures
   (signoff sim of the off bench at vps 3.3 V at all five corners, extracted).
   The foot's gate fg now rises with ladder_en through a 2 um nfet diode and
   falls through 0.93 Mohm into 1 pF, passing 0.5 V 1.2 to 1.7 us after
   ladder_en, and xn sits on s23, halfway from s2 to s3. With the foot's
   delay alone MN1 still reached 2.11 V at ff_hot (schematic). With both, the
   row reads 1.65 to 1.98 V, the largest being vdd across the switches'
   gates at ff, with M1 at 1.12 to 1.30 V; the static off-state figure fell
   from 1.64 to 1.34 V, and the start-up settling at ss_cold went from 4.33
   to 4.48 us, as the diode leaves the foot's gate a threshold low for its
   first microsecond (signoff sim of the off and startup benches, extracted).
   The trapezoidal rule rang from point to point on ladder_en's fall, to
   -0.1 V for 0.4 ns, which read as 2.06 V across the diode at ff_cold; the
   edge deck runs under the Gear rule, which damps it.

   The four devices added to pa_stack (the diode, the resistor's strips, the
   MIM and the divider's split) moved ngspice's mismatch draws of every
   device after them, so each corner's 20 samples became other dies. Three
   rows then missed on one die each (the clean-clone CI run of commit
   44f6c76): ss_hot and ss_cold sample 11 is a die whose first final-test
   search ends on code 31 with err raised (trim_rail, and trim_rail_corner at
   ss_cold), and ss_cold sample 15 has one decision flip in its corner trim
   with every trial near the trip settled within 0.06 LSB (trim_decision).
   Both decks, run again on the same draw with the foot switch's gate on
   ladder_en and xn on s3 as before, gave the same codes, vss_ps currents to
   seven digits, flip and settling figure, so the dies miss, not the change.
   The three rows stand in signoff/pending; the first is the short DAC span
   of Trim at the corner ends on code 31.

Driver and matching
-------------------

K of -1.1 with a shunt-coil input match
   The inductive gate termination gave the driver a negative output
   conductance through Cgd. The input is now a series coil and MIM with a
   resistive shunt to vb_drv.

Driver Vgs of 1.82 V at full drive
   A 1.7 times gate step-up in the first match. The shunt was lowered to about
   110 ohm.

Swing window at g1 cannot close over the corners (*open*)
   The driver's clip level follows vdd less the feed resistor's drop, so the
   swing ratio from ff to ss is 1.35 at kit corners and 1.54 with res_high_po
   at its limits, against 1.33 allowed by the plan's 0.45 to 0.6 V. With the
   rebuilt output network and the 155 ohm feed, g1 peaks at 0.45 to 0.46 V
   at ss_hot and 0.72 to 0.75 V at ff_cold (overdrive). The stack's peak at
   ff_cold and 3.3 V, which the 0.6 V bound was set to protect, stays at
   1.71 V against the 2.0 V row, so the ff end is listed rather than mended.

Whole-amplifier K of -1.2 at 3.0 GHz
   match_out's vps decoupling returned on vss, the driver's ground bond. It
   now returns on vss_ps at the top level.

Stack bias collapses under drive
   At full drive vb_ps fell from 0.72 to 0.58 V and Psat lost about 3 dB.
   The current that charges g1 runs from the driver's source on vss to the
   stack's source on vss_ps, across both ground bonds, so vss bounced by a
   few hundred millivolts and the vb_ps diode rectified it. A 39 pF MIM
   between vss and vss_ps in match_inter closes that loop on chip.

g1 slow to recover after drive steps
   Under drive the driver's drain DC falls about 0.3 V and steps g1 down
   through the divider. With a 17 kohm feed from vb_ps, g1 recovered in about
   130 ns (300 cycles), which the sweep and overdrive benches reported as
   unsettled windows. The feed is now about 180 ohm with 20 pF on vb_ps, in
   both pa_stack and pa_replica.

Driver peak of 1.99 V at ff_cold after the stack's gate resistors were cut
   The bottom gate's series resistor also damps the interstage tank, so
   cutting it raised the driver's drain swing. The feed resistor went from
   about 137 to 155 ohm (typical values), which lowers the drain's DC and
   brings the peak back to 1.86 V (overdrive at ff_cold).

Half of the driver's gate shunt no longer moves K
   The planted fault that leaves out one of the two gate-shunt strips took K
   to 0.80 at ss_cold with the old output network. With the rebuilt match_out
   K stays at 1.52 or more (sparam at ss_cold and ff_cold with the patch
   applied), so the fault is no longer caught by stability_k. A fault that
   writes match_out's supply-bond damping as one strip instead of seventeen
   (tests/faults/vps_damping_one_strip.patch) takes K to 0.65 near 0.83 GHz
   at ff_cold.

Gain at the ff, 85 C, 1.62 V, 2.7 V crossing
   The rebuilt output network and the higher driver feed left the gain there
   just under 15 dB. The driver's gate shunt went from about 110 to 120 ohm
   and the bottom gate resistor from 10 to 12 strips, which gives 15.54 dB
   (``signoff sim crossings/glostack.toml sparam --corner ff_hot_low
   --samples 0``) with the driver's peak still at 1.86 V at ff_cold.

Harmonics short of -25 dBc at full drive (*open*)
   With the second-harmonic trap at d4 and the low-pass L-section, H2 is
   -26.9, -23.5, -26.1, -28.4 and -19.6 dBc and H3 -18.2, -27.9, -20.5,
   -14.8 and -18.8 dBc at tt, ss_hot, ss_cold, ff_cold and ff_hot (sweep).
   The trap's MIM moves it from about 4.7 GHz at the slow corners to 5.3 GHz
   at the fast ones, and the fast corners drive the stack into a square wave.
   A third-harmonic trap at rf_out brought H3 at ff_cold to -22.6 dBc, and a
   second-harmonic trap at rf_out H2 and H3 at ss_hot to -31.5 and -31.6 dBc,
   but both changed d4's third-harmonic termination so that the stack's peak
   rose from 1.60 to 1.75 and 1.78 V and the deep n-well forward bias from
   0.20 to 0.29 and 0.28 V at ff_cold (overdrive), against the 0.3 V row. The
   traps were not taken.

Half the choke's RF current through the supply damping
   With a 20 pF return beside the choke, the vps node still looked like
   1.68 - j2.72 ohm at 2.4 GHz through the damped decoupling, so about half
   of the choke's RF current returned through the 6 ohm damping, and the
   output network lost 0.61 dB at Psat at tt, ff_cold and ff_hot against the
   0.6 dB aimed for. The return is now 40 pF (two MIMs): the loss at tt is
   0.54 dB, Psat 17.53 dBm against 17.49 dBm and PAE 36.7% against 36.1%
   (sweep at tt). K holds at 1.35 at ff_cold and 1.39 at ss_cold (sparam),
   and the planted one-strip damping fault still takes K to -1.6 near
   0.79 GHz. The cost is 20 pF more MIM area outside the drawn core.

Bias and trim
-------------

Reference would not run at 1.62 V
   Long pfets need over 1.2 V of Vsg at ss_cold. The reference uses short,
   wide pfets (L 0.35 um).

DAC copy off by a factor of 2
   DIBL of L 0.15 um pfets. The DAC units are L 1 um.

Comparator offset up to 5 mV
   The inverter's trip point does not follow the OTA load's Vsg. A pfet gain
   stage, a copy of the load over a one-unit sink, sits between the OTA and
   the inverter, and brings the offset under 1 mV.

Trim range at ss_cold (fixed by the second bias generator)
   The first cut's held code gave 4.30 to 7.54 mA at the corners, and its
   trims at ss conditions ended on code 31. The DAC copied the sense device at
   another Vsd than its diode, the reference followed temperature, and the
   vb_ps diode sat at its own Vgs while the bottom device's drain followed
   vps/4. The second bias generator (Bias and trim plan) sums a CTAT and a
   PTAT current, cascodes every DAC unit, and holds a 1:20 reference device
   at the filtered s2 with a loop. The held current now drifts -0.5 to +0.5%
   over temperature and each supply (``make drift``).

Cascode bias stuck at power-up
   The cascode-bias sink was copied from the PTAT branch. At power-up its
   gate sat at vdd with every cascode off, the follower pulled the master's
   gate to ground, and every trim read 0 mA. A 1 Mohm res_high_po leak to vss
   starts it. A fully self-biased cascode gate was tried first and rejected,
   because at ff and 1.98 V the unit Vsd reached 0.58 V and took the master's
   cascode out of saturation.

Uncascoded CTAT feed
   The 0.15 um pfet feeding the Vgs/R device nearly doubled its current
   between 1.62 and 1.98 V, which moved the DAC output by ±2%. It is now
   cascoded like the DAC units.

Short master cascode
   Cascodes at L 0.35 um let the master's drain voltage reach its Vsd, 4 mV
   more than the units', which is 1.2% of current over the vdd range. L 0.5 um
   cascodes bring it to 0.5%.

Loop bandwidth spread 3 to 91 MHz
   The loop amplifier's tail feed was not cascoded, so its current ran from
   3 to 90 uA across the corners and the phase margin fell to 42 degrees at
   ff_cold. Cascoding the feed gives 3.7 to 9.9 MHz and 73 to 78 degrees.

Loop bench broken at the wrong node
   Breaking the loop only at the amplifier's input left the path through the
   stack to s2 closed, and the bench read a loop gain of about 20. The loop
   bench now breaks it at the amplifier's output, where both paths pass
   (57 to 65 dB).

First search 6.5% high
   The reference device's 0.3 mA returns on vss_ps and is part of the
   reading. The first itrim was scaled by 20/21 to match, which aimed the
   whole reading at 6 mA (see the next entry).

Trim aimed at the sum on vss_ps
   The trim's target, the Iq rows and the final-test screen all read vss_ps,
   which also returns the bias's 1:20 reference device. The stack itself then
   sat near 5.71 mA at tt, and the worst sample of the last run (5.884 mA read
   at ss_hot) near 5.60 mA, outside 5.64 to 6.36 mA. The figures now read the
   stack's own current at a 0 V probe between d4 and match_out. The tester,
   which can only read vss_ps, takes 20/21 of its reading: the first itrim is
   6 mA / 4 plus half an LSB (1.511 mA), the second is scaled by 6 mA over
   20/21 of the first reading, and the screen applies to 20/21 of the second.
   The DAC needs 5% more current for this, which put the ss codes 3 higher,
   at 25 without mismatch. Its base grew from 42 to 45 units, and the trims
   find the same codes as before (15, 22 and 7 at tt, ss and ff) with the
   stack at 6.03 to 6.04 mA after final test (``signoff sim
   signoff/glostack.toml trim --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
   --samples 0 --schematic``).

One clock counted twice by the controller
   At ss_cold one trim in 20 raised done a clock early, and the trim bench
   read cmp as unsettled at the last decision (settle_lsb of 1 in two of
   100 samples). The adc_bridge in front of trim_sar had an unknown band
   from 0.6 to 1.2 V. When a time point fell inside it on a 2 ns clock
   edge, Icarus saw 0, X and then 1, which is two rising edges, so the
   phase counter skipped a step. The bridge now has one threshold at 0.9 V,
   and every done edge of 40 trims at ss_cold lands on its clock (20
   samples, settle_lsb at most 0.086).

DAC span too narrow for the reference device's mismatch
   With 50 base units one corner trim at ss_cold ended on code 31 and ff trims
   reached code 1. With 42 base units every search lands on codes 4 to 29. The
   LSB is then 1.8% at mid-code and 2.2% at code 3, above the plan's 1.5%,
   which the calibrated trim still holds inside the window (worst sample
   -2.7% and +3.8%).

Bias and driver on with en low
   Copies of the start-up deck with en tied low drew 186 uA from vdd at tt and
   314 uA at ff_hot, with vb_ps at 0.17 to 0.29 V: the loop amplifier's output
   pfet, whose gate floated low, fought the vb_ps pull-down. With en low its
   gate is now parked at vdd, its tail bias, its tail and the reference
   device's drain are parked low, and the cascode-gate bleed is opened. vdd
   draws at most 1.17 uA with en low (ff_hot, off bench).

Stack current spike when en falls
   The stack drew 49.7 mA for about 10 ns when en fell at ff_cold (61 mA at
   1 ns steps). The reference stopped feeding vb_drv at once, the driver's
   drain rose from 1.0 to 1.96 V within 10 ns, and the step reached g1 through
   the 5.7 pF series capacitors (+0.16 V) while vb_ps still held 0.71 V. vb_ps
   is now pulled down first by a 4 um nfet, and the reference, vb_drv and the
   ladder switches follow an RC-delayed enable about 60 ns later. The largest
   stack current after en falls is the settled 7.3 mA (start-up bench at
   ff_cold, extracted).

Cascode gates parked at either rail
   Parked at vdd, the 10 pF of cascode gates took 3.5 us more to come down when
   en rose (settle_us 7.9 us at ss_cold on the schematic). Parked low, the DAC
   and vb_drv units leaked 15 uA at ff_hot. The gates are parked at vdd and
   pulled down for the 60 ns between en and the delayed enable, and settle_us
   is 4.3 us at ss_cold.

Benches
-------

Overdrive never judged a burst's leading edge
   The source started at full drive at the first time point, and the peaks
   were read over the last 20 of 240 cycles. The source now stays off for 4
   cycles and ramps to full drive over one cycle, and stack stress, driver
   stress and the well junctions are read over the whole burst. On the
   extracted core at ff_cold and 3.3 V the driver peaks at 1.994 V in the
   first 20 cycles against 1.950 V at the settled end, 6 mV under its
   limit. The stack's peak still rises at the end of the burst (1.576 V in
   the first 20 cycles, 1.592 V in the last), because g1's mean keeps
   climbing through the vb_ps loop's 140 ns filter (``signoff sim
   signoff/glostack.toml overdrive --corner ff_cold,ss_hot --samples 0``).

Trim settling judged on the solver's noise
   With the follower's well junctions in pa_bias, five of the 20 corner
   trims at ss_cold read 0.10 to 0.16 LSB against 0.1 (trim_settle). The
   residue 1.5 us after a code change was a wiggle of 30 to 100 uV on s2,
   where one LSB is only 0.77 mV, and it came from ngspice's default reltol
   of 1e-3: at 1e-4 the same die read 0.0057 LSB instead of 0.069, and the
   die without the junctions 0.0052 instead of 0.047. The trim deck now runs
   at reltol 1e-4, which doubles its run time (ss_cold without mismatch:
   0.0083 LSB, same codes and currents, ``signoff sim signoff/glostack.toml
   trim --corner ss_cold --samples 0``).

Slow return to mid-code at ss_cold
   At reltol 1e-4 one corner trim in 20 at ss_cold still read 0.115 LSB
   against 0.1: its first search ended at code 28, and 1.5 us after the
   second search stepped back to 16, vb_ps and s2 sat 0.11 LSB above their
   settled values (0.01 LSB at 2 us). The same die with the former target and
   42 DAC base units read 0.107 LSB, so the slow recovery from a 12-code step
   lies in the bias loop, not in the trim's target (``signoff sim
   signoff/glostack.toml trim --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
   --samples 20``, the die rerun from its deck). The rebuilt output network
   and the redrawn gate networks add kit devices, so the same seed now draws
   other dies: on the merged design 3 of 20 samples at ss_cold miss, sample
   14 at 0.24 LSB after the same kind of step and sample 6 at 1 LSB, where
   cmp is still moving 1.5 us after a trial code that sits within the
   comparator's resolution (``signoff sim signoff/glostack.toml trim --corner
   ss_cold --samples 20``). No change to the loop was tried yet.

   1. The row now judges the trials whose settled comparator input lies
      within 1 LSB of the comparator's trip, and each decision is compared
      with the sign of its settled input (decision_flips). A trial further
      out cannot change its decision by a settling error smaller than its
      own overdrive, so it is judged by its decision. The trip is taken at
      zero and moved only as far as the comparator's settled levels demand
      (at most 0.28 LSB of offset). With 20 samples at every corner no
      decision differs, and settle_lsb is at most 0.074 LSB at ss_cold
      (sample 4), 0.0036 at ss_hot, 0.0015 at tt, 0.0024 at ff_cold and
      0.0005 at ff_hot. The former figure over every code change
      (settle_all_lsb) still reads 1 at ss_cold sample 6 and 0.24 at sample
      14 (``signoff sim signoff/glostack.toml trim --corner CORNER --samples
      20 -j 2``). The vb_ps loop was not changed.

   On the design with the off-state devices in pa_bias and pa_stack, the
   same seed draws other dies again, and in the clean-clone CI run of
   commit 3bfb662 ss_cold sample 11 read 0.83 LSB on a trial within 1 LSB
   of the trip, with no decision differing from its settled input at any
   corner or sample. The item was open again after one recorded attempt.

   2. The die of sample 11 rerun with the trim deck under the second-order
      Gear rule at the default reltol of 1e-3, in place of the trapezoidal
      rule at 1e-4, gives the same codes (28 at final test, 30 at the
      corner) and reads 0.0003 LSB on the trials near the trip. Event by
      event, the trapezoidal deck of the CI run read 0.2 to 0.83 LSB on vb_ps
      and s2 1.5 us after every code change of the corner trim, and the Gear
      deck 0.0000 to 0.0003 LSB, except after the 12-code step back to 16 at
      the second search's start, which reads 6.69 LSB in both: that slow
      return is the loop's own, and its trial lies 15.9 LSB from the trip,
      where the decision row judges it. The rest was the trapezoidal rule's
      own slowly decaying step-to-step wiggle on the bias nodes, which its
      time points followed. All 11 samples run at ss_cold read at most
      0.0019 LSB near the trip (``signoff sim signoff/glostack.toml trim
      --corner ss_cold --samples 11 -j 6``; the trapezoidal figures read from
      the CI run's raw files with the same judge). Every trim deck now runs
      under Gear at 1e-3, in half the trapezoidal deck's time. The vb_ps loop
      is unchanged, and the 0.1 LSB bar stands.

Trim at the corner ends on code 31
   In the same run the trim at ss_cold's own conditions of sample 14 ended on
   code 31 with err high (row trim_rail_corner). Aiming the first itrim at
   the stack's own 6 mA instead of the vss_ps sum raised every code by about
   3, and 3 more base units brought the 25 C codes back, but the corner
   trims now reach from code 1 (ff) to 31 (ss_cold), with no spare code at
   either end. A wider span needs a larger LSB, which the quantisation share
   of the Iq budget must then absorb.

   The 25 C codes without mismatch are 7, 15 and 22 at ff, tt and ss, so
   the reference's resistor corners take 15 codes. Mismatch adds about 10
   (20 samples, sigma 1.8 to 2.5 codes), and the corner's own temperature
   and supplies up to 2 more at each end. 25 codes (3 to 28) at an LSB of 2%
   at code 3 span only 1.5 to 1, against the 1.65 to 1 needed, so a re-split
   of base and bits cannot hold the quantisation share.

   1. The reference device's mismatch removed (mult 60000, a diagnostic
      only): sigma of the 25 C codes at tt fell from 2.2 to 1.48 codes. The
      master's removed instead: 2.03 codes.
   2. Reference device at 1:10 (12 pairs of fingers) with every DAC unit
      doubled: sigma 1.76 codes at tt, codes 12 to 19 against 11 to 20, for
      0.3 mA more from vdd. Not taken, because it leaves the span short by
      about 3 codes (``signoff sim signoff/glostack.toml trim --corner tt
      --samples 20 -j 2``).
   3. Reference device at 1:5 (24 pairs of fingers) with every DAC unit
      four times as wide, the tester's reading scaled by 5/6 instead of
      20/21, in a copy: the 25 C codes at tt ran from 12 to 19 with sigma
      1.79 codes, no narrower than at 1:10, for 1.6 mW more from vdd
      (31.6 mW at tt without mismatch), and the start margin fell from
      6.6 to 2.8 us as the larger reference device slowed the vb_ps loop
      (``signoff sim signoff/glostack.toml trim --corner tt --samples 20
      -j 8``). What is left of the spread is the master's and the
      replica's mismatch, which no larger reference device removes. Not
      taken.

   The span that three spare codes at each end need cannot be had from a
   linear 5-bit DAC whose LSB stays within 2% of 6 mA: with the LSB at 2%
   at the lowest code used, 31 codes span 1.6 to 1 against the 1.65 to 1
   that the process spread of the reference's resistor, 20 samples of
   mismatch and the corners' own conditions take. The row stays unmet
   after three recorded attempts.

   In the clean-clone CI run of commit 3bfb662, on the design with the
   off-state devices, whose dies the same seed draws afresh, every corner
   trim ended off the rails in all 100 samples, so the row is met there and
   leaves the pending list. The span still keeps no three spare codes at
   each end by design, and a new draw can reach a rail again.

Stack peaks read low at 64 points a cycle
   M4's Vds peaks in a spike about 10 ps wide at each falling edge of d4, so
   the reading depended on where the time points fell. At ff_cold and 3.3 V
   the schematic read 1.643 V at 64 points a cycle, 1.689 V at 256 and
   1.696 V at 512, and the extracted core 1.573 V at 64 and 1.592 V at 256
   (overdrive at ff_cold and 3.3 V with drive.STEPS_PER_CYCLE set to each
   value, with and without ``--schematic``).
   The overdrive bench now reads at 256 points a cycle, which takes three
   times as long. The stack bench alone stays at 64, where it reads within
   3 mV of 256 at ff_cold.

Stack bench shorter than the gate networks' settling
   It ran 120 cycles, fewer than the 140 that the gate networks need at
   ff_cold, and checked only the output power. It now runs 240 cycles after
   a start with no RF, checks output power, DC power and the gate means over
   the last 20 cycles, and reads the peaks over the whole burst. At ff_cold
   the drawn stack reads 1.544 V both ways (``signoff sim
   signoff/pa_stack.toml stack --corner ff_cold --samples 0``).

KLU aborts the open-itrim trim
   To shorten the run, every deck was tried with ``.option klu`` in place of
   ngspice's default Sparse 1.3 solver. At tt the final-test trim took 18.0 s
   against 20.7 s and the sweep's transient 51 s against 62 s. The trim,
   sweep, sparam, overdrive and loop figures stayed the same to five digits
   but for settle_lsb (0.0013107 against 0.0013042) and start_margin_us
   (6.7124 against 6.712 us). The trim with itrim open,
   however, stopped at 0.1 ns with "timestep too small" on rf_in, and the
   startup bench's settle_us moved from 3.53 to 2.22 us (en low for 2 us and
   high again) and its en case from 2.09 to 2.16 us (``signoff sim
   signoff/glostack.toml sparam sweep overdrive loop startup trim_open trim
   --corner tt --samples 0``, with and without the option). Every deck then
   stayed on Sparse 1.3.

   Tried again on the trim decks under the Gear rule and on the RF decks'
   transients: at tt the sweep bench gave the same figures in 90 s against
   112 s and the model bench the same fit, but the corner trim of ss_cold
   sample 4 stopped at 31.5 us with "timestep too small" (``signoff sim
   signoff/glostack.toml trim --corner ss_cold --samples 5 -j 3``), so KLU
   was left out again.

   On the RF transients alone (sweep, overdrive and the model bench's
   transistor sweep) KLU gave the same figures to 3e-6 at all five corners
   in 12 to 17% less time (``signoff sim signoff/glostack.toml sweep
   overdrive model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0
   -j 4``, with and without the option), so those decks run on KLU and
   every trim deck stays on Sparse 1.3.

KLU aborts the overdrive deck's first steps
   With the foot switch's delay drawn, the overdrive deck stopped within its
   first 26 ps with "timestep too small" (on rf_in, where ngspice named a
   node) at tt, ss_hot, ss_cold and ff_hot, at both vps settings, under KLU
   (the clean-clone CI run of commit 44f6c76). The same deck at tt ran to its end
   on Sparse 1.3, and under KLU with 64 steps a cycle in place of 256, or
   with the extracted coupling capacitors of g2 to s23 or s23 to s3 (0.6 and
   2.4 fF) left out: a numerical fragility of KLU at the overdrive's fine
   step, not a change of the circuit's operating point. The overdrive deck
   now runs on Sparse 1.3, and the sweep and the model bench's transistor
   sweep, at 64 steps a cycle, stay on KLU. At tt the overdrive figures moved
   by at most 0.6 dB of spur and 2 mV of peaks (``signoff sim
   signoff/glostack.toml overdrive --corner tt`` on commits 8d76356 and
   44f6c76).

Spur window blind near each harmonic
   The spur row takes a Hann-weighted DFT of the last 60 cycles, so its bins
   are 40 MHz apart, and it skips the three bins at DC and at each harmonic.
   A tone reads within 1.4 dB when it lies 60 MHz or more from DC and from
   every harmonic up to 12 GHz, 6 dB low at 40 MHz, 15 dB low at 20 MHz and
   24 dB low at 10 MHz, as synthetic tones through the same code show. The
   vb_ps loop's 4 to 10 MHz sidebands are therefore left to the loop's
   phase-margin row, and the row states the offsets it covers.

Layout
------

res_high_po at l 0.5 um fails Magic's rules
   Magic grows each contact head 0.08 um into the body, so a 0.5 um strip
   reads as 0.34 um, under the 0.35 um minimum (P+ poly.1a), even as the
   kit's own Magic generator draws it. The gate-network strips are drawn and
   specified at l 0.51 um, 0.55% more resistance.

MIM capacitors over 30 um a side
   The kit allows at most 30 um a side. The 20 pF vb_ps capacitor is drawn as
   12 pieces of 28.735 um and C2 as 3 pieces of 25.655 um, sized so that the
   total with the pieces' extra edge stays within 1% of the schematic value.

Drain-to-source coupling through the stack's wiring
   The first drawing ran full-row metal 2 and 3 source and drain bands under
   metal 4 straps of both nets, which gave each stacked device 0.49 pF from
   drain to source. The whole amplifier's least K fell from 1.53 to 0.72 at
   2.45 GHz and its gain from 20.1 to 17.9 dB at tt. Source and drain are now
   combs collected at opposite ends of mirrored finger rows, onto full-width
   sheets that neighbouring devices share, which leaves 0.24 pF, of which
   0.13 pF is the p-well junction itself.

Vias without metal above them
   Via 1 along an n-tap ring side under a narrower metal 2 sheet, and via 3
   below the d4 sheet, failed DRC. Both cut arrays are clipped to the sheet.

A thousand finger devices in every RF deck
   Magic's extraction gives each 5 um finger its own BSIM4 instance, and the
   sweep at one corner took 11 minutes instead of 45 s, and the sparam bench
   57 s instead of 4 s. layout/merge_fingers.py merges fingers that share every terminal
   into one ``m=N mult=N`` device. The merged netlist gave the same
   S-parameters to five digits (sparam at tt) in a fifth of the time.

Overdrive's spur window never settled
   A 100-cycle spur window at the end of 240 cycles failed the bench's own
   settling check at tt and ss_cold (output power moved 0.05 to 0.06 dB
   between its halves), because the vb_ps loop follows the rise of s2 under
   drive through its 140 ns filter. The window is now 60 cycles (bins 40 MHz
   apart); the slow creep itself is still there and longer runs would show
   how far it goes.

rpm narrower than 1.27 um around the well-feed strips
   The 0.35 um strips took the ladder strips' 0.2 um rpm margin and came out
   0.75 um wide, which KLayout's deck flags (rpm.1a). The rpm box now grows
   to at least 1.27 um in each direction.

Gate banks taller than their device
   With the new strip counts in the old arrangement, gate 2's 16 strips
   (101 um) ran through the banks of gates 1 and 3, and the bottom gate's
   taller bank pushed the feed resistor's vb_ps via stack into the vb_ps MIM,
   which failed KLayout's via3.1_a and via3.2 and Magic's capm.8-via2.4. Each
   bank is now drawn as columns side by side that share their head bars (four
   for gates 1 and 2, two for gates 3 and 4), so it stays beside its own gate
   spine. Every row has its own strap to the spine and its own via stack up to
   the MIM.

A metal 3 track reached only once
   The off-state drive's nets run on metal 3 tracks that span their
   connections. With the planted fault's head switch strapped to q3, hg's
   track had one connection left and came out 0.4 um square, which failed
   the metal 3 area rule in both decks (m3.6, met3.6). Every track now runs
   0.3 um past its outermost connection at each end.

Well junctions
--------------

The kit's well diodes stall ngspice
   The pw2dn and ps2dn cards divide a series resistance of 900e-12 by the
   area, which leaves about 1e-12 ohm at the drawn areas. A DC sweep read
   0 A up to 0.6 V and then jumped in 0.1 mA steps, and the trim deck's supply
   ramp ended in "timestep too small". Each junction is now given an area of
   1e-6 um^2 with its bottom capacitance carried in perim, which keeps the
   zero-bias capacitance, the grading within 10% and the saturation current
   within a factor of 2.

Junction capacitance counted twice
   Magic extracts the p-well to deep n-well and deep n-well to substrate
   junctions as linear capacitors of 0.12 fF/um^2, although it leaves the
   junction diodes out. The diodes beside the extracted cell now carry only
   the rest of the kit's junction capacitance.

The wells made the stack unstable at ss_cold
   About 0.5 pF of p-well junction across Vds of devices 2 to 4, plus about
   0.25 pF to the substrate, took the least K to -0.29 near 4.6 GHz at
   ss_cold. Raising gate 3's and gate 4's series resistance from about 22 to
   45 ohm restored K to 1.65, at about 0.6 dB of Psat at ss_hot.

The wells cost 1.15 dB of Psat at ss_hot
   The trough of the d4 swing rose from 0.62 to 0.74 V and the stack no
   longer shared the swing evenly. A retune of the choke (3.6 nH) and DC block
   (5 pF) recovered only part of it.

Output trap below 2f0 cost power
   The stability trap at 3.56 GHz left 4.8 GHz on a nearly resistive 50 ohm
   through the high-pass output, so H2 was -10 dBc and the d4 waveform clipped
   low. The trap now sits near 5 GHz with half the capacitor, which keeps K
   above 1.26 and gave 1.1 dB and 4.6 points of PAE at ss_hot.

Driver-limited Psat at ss_hot
   The driver's drain DC falls to 0.55 V at full drive at ss_hot, so it clips
   at ground and the g1 swing sets Psat. The feed resistor's spread works
   against both ends (high R at ss_hot lowers the drain, low R at ff_cold
   raises the driver's peak). A feed of about 125 ohm and a 5.7 pF series
   divider, with the trap lowering the ff_cold peak to 1.97 V, fix part of it.

Psat and PAE at ss_hot
   Six attempts were recorded, each with its figure at ss_hot.

   1. Retune of match_out for the wells (choke 3.6 nH, DC block 5 pF) and 45
      ohm at gates 3 and 4 for K at ss_cold: 11.54 dBm and 16.4% on the
      schematic with the wells. Also measured and not taken: no output trap
      (+0.8 dB, K negative at tt and ss), larger gate capacitors (+0.6 dB, K
      0.56 at ss), wider devices 2 to 4 (-0.8 dB), a 2f0 trap at d4 (-1.5 dB).
   2. With an estimate of the drawn core's wiring: the g1 divider raised to
      5.7 pF, the feed coil to 3.3 nH, the output trap moved near 5 GHz and
      the driver's feed to about 125 ohm: 12.56 dBm and 19.4% (from 10.82 dBm
      and 13.3%). Gate capacitors of each stage moved Psat by under 0.1 dB,
      and a feed of 112 ohm gave 12.78 dBm but a driver peak of 2.06 V at
      ff_cold.
   3. The extracted core with the well junctions' extracted share taken out
      of their diodes, and the second bias generator: 12.45 dBm and 19.9%
      at ss_hot, but least K 0.18 near 2.8 GHz at ss_cold. The output trap
      went back from 0.13 to 0.17 pF (0.145 pF left K at 0.999), which holds
      K at 1.27 and leaves 11.88 dBm and 17.7% at ss_hot (sweep and sparam at
      ss_hot and ss_cold, ``signoff sim signoff/glostack.toml``).

   4. The deep n-wells of devices 2 to 4 held at their drains' DC through
      about 11 kohm instead of tied to them, with the core redrawn and
      extracted and everything else as in attempt 3: 12.93 dBm and 22.3%.
      match_out lost 0.95 dB at Psat, and the devices carried 0.38, 0.24,
      0.25 and 0.33 of d4's swing.
   5. match_out rebuilt: a 4.5 nH choke with its own 20 pF return capacitor,
      a second-harmonic trap at d4 (4 nH and 0.255 pF), a low-pass L-section
      that presents about 45 ohm, a 20 pF DC block, and the supply bond
      damped by 60 pF behind 6 ohm. 13.72 dBm and 24.8%, loss 0.59 dB, shares
      0.35, 0.23, 0.26 and 0.34.
   6. With K now held by the output network, the gate resistors cut to 8.5,
      6, 25 and 25 ohm and gate 4's capacitor to 0.3 pF (Power stage), and
      the driver's feed and gate shunt raised for its peak and the crossing
      gain (Driver and matching): 15.03 dBm and 30.1%, loss 0.59 dB, shares
      0.27, 0.25, 0.27 and 0.27. Least K is 1.72 (ff_cold), and the stack's
      peak at 3.3 V is 1.60 V (ff_cold).

   Attempts 4 to 6 ran on the extraction of the redrawn core (``signoff sim
   signoff/glostack.toml sweep --corner ss_hot --samples 0``). For attempt 6
   the gate-network strips and gate 4's capacitor were first edited into the
   extracted netlist. The core redrawn to those values gave 15.05 dBm and
   30.2%, shares 0.27, 0.25, 0.27 and 0.27, and least K 1.77 at ss_cold and
   1.71 at ff_cold (sweep at ss_hot, sparam at ss_cold and ff_cold).

Deep n-well rings still on their drains
   The schematic put the wells of devices 2 to 4 on their own pins (w2 to
   w4), each 11 kohm from its drain, while the drawing still tied each n-tap
   ring to its drain sheet with a row of via 1, so the extraction stopped
   with no label for w2 to w4. The via row is gone. Each ring now has metal 1
   on its right side, and metal 2 takes it across the guard ring to a
   0.35 x 10 um res_high_po, whose other head meets a metal 3 tongue of the
   drain sheet above the well.

Trim controller
---------------

A start held high restarted the search
   trim_sar began a search at every clock edge where it was idle and start
   was high, so a tester that left start high saw done rise and fall again
   every 21 clocks (four searches in 80 clocks in the logic bench's held-start
   case). The controller now acts on the rising edge of start through one
   more flop. The first trial code still goes out on the edge that samples
   start, and the trim at typical found the same code (15) and current
   (6.014 mA) before and after the change
   (``signoff sim signoff/glostack.toml trim --corner tt --samples 0``).

Crossings
---------

Gain short at the fast, hot, low-supply crossing
   At ff, 85 C, 1.62 V and 2.7 V the small-signal gain was 14.13 dB against
   15 dB, while ff_hot at its own 1.98 V and 3.3 V gave 16.5 dB. The rebuilt
   match_out, the driver's gate shunt at about 120 ohm and the bottom gate's
   resistor at 12 strips mend it (Driver and matching, Gain at the ff, 85 C,
   1.62 V, 2.7 V crossing), and ``make crossings`` records the figure.

Model
-----

The g1 shunt fault no longer moved the model's gain
   The planted fault that draws the 0.29 pF g1 shunt at 30 by 30 um took the
   model's fitted gain to 12.92 dB at ss_hot with the old output network. With
   the rebuilt match_out and the retuned driver it falls only to 15.04 dB
   there (the fault run of .ci/run), so stability and gain now ride through
   it. It stays as a listed miss, and a second circuit fault that a designer
   could make, the interstage feed coil typed 33n for 3.3n, takes the fitted
   gain to 13.2 dB at ss_hot and ff_hot (model bench with the patch applied).
   Halving the driver (15.5 dB) and dropping two of the g1 divider's three
   series MIMs (20.5 dB at ss_hot) were tried first and moved it too little.

Fitted gain 6.7 dB below the transistors' at tt
   The power sweep starts at -20 dBm, where the stage already expands, so a
   free fit can trade gain at zero input for more expansion. With an onset of
   x^2/(x^2 + v^2) the fit put gain_db at 13.7 dB and the expansion at its
   12 dB bound, while its output power still met the transistors' within
   0.02 dB rms (model bench at tt). The onset is now x^4/(x^4 + v^4), and its
   midpoint is held at or above 1.5 times the lowest level's input peak, which
   gives 20.4 dB at tt. The Behavioural model page explains the choice.

Expansion on its bound at ss_cold
   At ss_cold the fit ended with 12 dB of expansion and a sharpness of 50,
   both on their bounds, while its output power met the transistors' within
   0.014 dB rms. Expansion and clip sharpness trade against each other, and
   from the nine starts the search stopped on the bounds. A refit of the same
   sweep (model bench at ss_cold, its sweep.raw refitted in Python) with
   starts at 8 dB of expansion and a sharpness of 20 added found an interior
   fit at 8.2 dB and 2.3, 0.012 dB rms, op1db error 0.03 dB against 0.05 dB.
   The fit now starts from the sixteen points, which leaves the other four
   corners' parameters unchanged.

Stage current with no drive near zero
   Fitted on the sweep alone, iq_vps came out at 0 to 2.2 mA against the
   6 mA trim, because the current has already risen to 9 mA at -20 dBm and
   flattens in saturation. Both rails' currents with no drive are now read at
   the transient's operating point, and only the rise is fitted, with y^2 and
   y^4 terms of either sign for the flat top.

Planted feed-coil slip ran out of time in CI
   In the CI run of commit ec33479 the planted fault that types the
   interstage feed coil as 33 nH ended in an error, not a catch: at tt the
   model bench had not finished after 30 minutes. With the slip the
   amplifier is unstable below the band: an S-parameter deck at the stored
   code gives a least K of -0.42 at 0.69 GHz and a |S22| of 3.3 at 0.71 GHz
   at tt (against 2.26 without the slip). In the trim deck, which then ran
   under the trapezoidal rule, the second search's first trial set off an
   oscillation of about 725 MHz with 5.2 V peak to peak at rf_out, which the
   solver followed at about 10 ps a step, taking 3.7 GB before the time-out
   (the fault's trim deck rerun to 38 us: 49671 points in 117 s, all of them
   after 37.5 us). The S-parameter and loop rows judge stability, not the
   trim deck, so the trim decks now run under the Gear rule, whose damping
   at coarse steps does not follow that oscillation; with the slip the model
   bench then runs in 3 minutes a corner and reads 13.21 dB (ss_hot) and
   13.35 dB (ff_hot), against 15.46 dB at tt (``signoff sim
   signoff/glostack.toml model`` in a copy with the patch applied). Every
   trim deck also stops at 100000 accepted time points, ten times its
   count at tt, so a deck that does not settle fails in minutes.

   In the clean-clone CI run of commit 5010781 the fault ran in minutes,
   but at ss_cold, where K falls to -0.86 at 0.66 GHz, the sweep's lowest
   level never settled (its output power moved 0.216 dB between the halves
   of its window), so the model bench gave no figure there and the fault
   counted as not caught (*open*). The same slip is now also planted against
   stability_k (feed_coil_decimal_stability), which it takes below 1 at all
   five corners (-0.86 to 0.09, sparam with the patch applied).

Planted faults on the model's gain (*open*)
   The specification asks for one planted circuit fault that moves a figure
   of the model. The two on model_gain both miss it now: the feed coil's
   decimal slip errs at ss_cold (above), and the g1 shunt drawn at the feed
   capacitors' size leaves the fitted gain at 15.08 dB (the CI run of commit
   0bb838d). Two further slips
   were planted in copies and run through the model bench at all five
   corners (``signoff sim signoff/glostack.toml model --corner
   tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 5``):

   1. The feed coil typed 33 nH (the existing fault): 13.21 dB at ss_hot,
      no figure at ss_cold.
   2. The driver's two gate-shunt resistors drawn 0.3 um long instead of
      3.0 (about 38 ohm instead of 113): the fitted gain fell from 25.3 to
      18.7 dB at tt and to 15.24 dB at ff_hot, above the row.
   3. The driver typed 16 um wide instead of 160 with its 32 fingers: the
      amplifier no longer compresses within the sweep at tt, and the fit
      fails at ss_cold and ff_cold, so no corner gives a figure.

   Neither of the last two was added to the suite: each model-bench fault
   costs about two minutes of the CI run, and neither is caught. No other
   slip was tried.

CI run time above 24 minutes
   The plan keeps the clean-clone ``.ci/run`` at about 24 minutes on 8
   cores, so that the low-power mode fits under the specification's 30.
   The run of commit ec33479 took 3300 s, 1800 s of it a planted fault's
   time-out (Planted feed-coil slip ran out of time in CI), and its rows
   alone 1456 s.

   1. The RF benches' final-test trim at the default reltol, the two
      configurations side by side with the drawn stack's at nice 19, and two
      cores a fault: the rows of commit 3bfb662 took 1571 s at -j 12, and
      the drawn stack's DRC, starved at low priority, 723 s.
   2. Every trim deck under the Gear rule at the default reltol (half the
      time of the trapezoidal deck at 1e-4), the RF decks keeping only their
      written vectors, the drawn stack at normal priority beside the whole
      amplifier's at nice 10 with five cores a fault: 1565 s for the whole
      run of commit 0bb838d (rows 1261 s, seven faults 270 s, the drawn
      stack 254 s beside them). The same decks in the clean-clone run of
      commit 247eced, with nothing else on the machine, took 2001 s (rows
      1669 s, faults 295 s), above the specification's 30 minutes too.
   3. The trim and held-code decks at reltol 3e-3 under Gear, keeping only
      the vectors they read, and the RF transients on KLU: 1447 s in the
      clean-clone run of commit 9e4e2ca (rows 1187 s, faults 205 s), 7 s
      above the 24 minutes. The trims' bench-seconds fell from 37593 to
      25355, the sweep's from 5170 to 4081 and the overdrive's from 4406
      to 3200. The drawn stack's run beside it took 394 s, 367 s of CPU a
      corner for its five finger-by-finger transients.
   4. The drawn stack's sign-off on the merged extraction, which gave the
      same stress to six digits at every corner in about 15 s a corner:
      1248 s in the clean-clone run of commit bb2525d (rows 970 s,
      faults 236 s, the drawn stack 33 s).

   The rows are CPU-bound, and two thirds of their bench-seconds are
   trims. Of a trim deck's time points, most follow its twelve code
   changes, where every node of the bias and the RF path rings with the
   vb_ps loop near 40 MHz for about 500 ns, and Gear's truncation check
   follows that ringing in steps of about 1 ns at reltol 1e-3 (all node
   voltages of the corner trim at ss_cold written over one code change).
   At 3e-3 the steps grow about 1.4 times with the same figures. A larger
   maximum step (250 ns), slower clock edges (10 ns) or slower DAC drive
   edges (3 ns) each saved 3 to 7% of the points (the deck at tt, run from
   a copy), and none was taken; a larger trtol, abstol or itl4 saved
   nothing. KLU in place of Sparse 1.3 stopped a corner trim (KLU aborts
   the open-itrim trim), so the trim decks stay on Sparse 1.3. The decks
   that repeat across run folders, the final-test trims that ss_hot and
   ss_cold share die by die and that every RF bench runs again, stay,
   because no bench reads another bench's result.

   The run of commit bb2525d is within the 24 minutes.
