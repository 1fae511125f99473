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

Gate-2 time constant of 11.6 ns
   8 pF on gate 2 fed from a ladder at 88 uA. Now 4 pF with 30 um diode
   copies at 143 uA, about 4 ns at typical. *Open*: 15 ns at ss_cold, where
   the ladder current falls to 14 uA.

Bottom slot shortened to lower M1's stress pushed M1 into its knee
   It cost 1.2 dB, so the ladder keeps four equal slots.

Driver and matching
-------------------

K of -1.1 with a shunt-coil input match
   The inductive gate termination gave the driver a negative output
   conductance through Cgd. The input is now a series coil and MIM with a
   resistive shunt to vb_drv.

Driver Vgs of 1.82 V at full drive
   A 1.7 times gate step-up in the first match. The shunt was lowered to about
   110 ohm.

Swing window at g1 cannot close over the corners
   The driver's clip level follows vdd less the feed resistor's drop, so the
   swing ratio from ff to ss is 1.35 at kit corners and 1.54 with res_high_po
   at its limits, against 1.33 allowed by 0.45 to 0.6 V. The divider is
   centred on the 0.6 V maximum. *Open*: 0.438 V at ss_hot.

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

Trim range at ss_cold (*open*)
   At code 31 the replica carries only 1.485 mA at 0.75 V, so the search
   ends on the rail. The DAC copies the sense device's current through a
   pfet at another Vsd than the diode's, the reference spreads 0.78 to 1.31
   (mostly with temperature), and the replica-to-diode ratio moves 4.94 to
   5.56 with nfet DIBL. The trimmed current also moves about 9% over the vdd
   range. A Vds-matched copy of the resistor current, a flatter reference
   and a new range budget are needed.
