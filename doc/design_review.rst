Design review
=============

The plan was reviewed before any design work by working concrete cases
through it: headroom, range, stability and start-up at the worst corner, the
trim's sequences, and the CPU time of the longest run. A second reading of the
plan and the specification added cases R1 to R3. Each row gives the failing
case, its severity, what was changed, and the test or run that covers it now.

Severity is *serious* where the case breaks a binding row or the trim, and
*minor* where it costs margin or time.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - A (vdd - Vgs)/R reference spreads about 0.71 to 1.37 of nominal over
       the corners. A 5-bit DAC around nominal then cannot reach 6 mA at
       ss_cold, one LSB is 2.9% at ff, and a code stored at 25 C drifts
       about 14% in the field.
     - Vgs/R self-biased reference with a start-up branch, vb_ps diode at
       1:20, DAC span from the multiplier that corners and 3-sigma samples
       need, with a spare code at each end.
     - ``trim`` bench at every corner and sample: rows iq_trim (held code),
       iq_fresh, trim_rail, trim_rail_corner; ``startup`` row.
   * - 2
     - serious
     - A replica of 1/8 to 1/16 of the bottom device has 1.3 to 3% current
       sigma on its own, so with the itrim mirror and the comparator offset
       the 6% window fails at 3 sigma.
     - Replica at 1/4 of the bottom device in its finger geometry, 1:1
       long-L pfet mirror for itrim. Note that the bottom device runs at
       about 5 uA/um, in weak inversion, where gm/Id is near 27 /V. The
       replica's own sigma is then about 2% rather than 1%, which the corner
       and mismatch work must budget again.
     - Row iq_trim with 20 samples a corner.
   * - 3
     - serious
     - Replica source on vss while the stack returns on vss_ps, and the
       ladder on vss_ps, so the replica sees another Vgs and the reading on
       vss_ps includes the ladder.
     - Replica source on the vss_ps bus, ladder returned to vss, every bench
       feeds both grounds through their bond wires.
     - ``trim`` bench reads iq_ps_ma on vss_ps with the bond wires in place.
   * - 4
     - serious
     - A failed trim (itrim missing, comparator stuck, reset mid-search) ends
       on a rail code that looks like a result.
     - trim_sar raises err when the search ends on code 0 or 31. A code is
       stored only when done is high, err low and the vss_ps current inside
       the window.
     - Row trim_open_err (``make trim-open``: itrim open ends with err
       high); rows trim_rail and trim_rail_corner; ``logic`` bench (row
       logic_bench) with stuck comparators, a missing reference and a reset
       mid-search.
   * - 5
     - serious
     - Nothing limited the swing at g1. At full drive and vdd 1.98 V, Vgd of
       the bottom device reached 2.1 to 2.55 V and the driver's own Vds 2.5
       to 2.9 V.
     - Driver drain biased near 1.0 V through a decoupled feed resistor, so
       its clip level sets the swing. MIM divider into g1 for at most 0.6 V
       peak.
     - ``overdrive`` bench: rows stress and driver_stress, vg1_peak_v
       printed.
   * - 6
     - serious
     - Fixed ladder ratios put the second source at 0.52 V at ss_cold and
       0.98 V at ff_hot, so the stack splits unequally and Psat drops about
       2.7 dB.
     - Ladder taps track Vgs through diode copies of the stacked device at
       the stack's current density.
     - ``sweep`` and ``overdrive`` at every corner (psat, stress).
   * - 7
     - serious
     - A model fitted as AM-AM on the instantaneous input puts OP1dB 1.1 to
       1.3 dB high, and a supply current following abs(vin) has a cycle
       mean of 2/pi of its peak.
     - Fit through the describing function with the bench's own DFT, supply
       currents on their cycle mean.
     - ``model`` bench at every corner: row model_op1db; fit tests in
       ``tests/test_model.py``.
   * - 8
     - minor
     - About 125 trims, and an extracted core stepped at the carrier period
       through a trim, cost 3 to 5 minutes a run.
     - The trim deck carries no RF, so its step follows the trim clock. One
       trim and one sweep are timed at typical.
     - Timings in the README.
   * - 9
     - minor
     - The kit's logic cells use pfet_01v8_hvt, outside the device list.
     - Logic levels are restored by a hand-written inverter on nfet_01v8 and
       pfet_01v8.
     - ``tests/test_netlist_rules.py`` checks every instance in spice/.
   * - R1
     - serious
     - The Iq row re-trimmed at each corner, but a shipped part keeps its
       25 C code. A part trimmed to 6.0 mA and run at 85 C and vps 2.7 V
       loses about 7% from the reference's Vgs and about 5% from the bottom
       device's lower Vds, landing near 5.3 mA while every row passed.
     - iq_ps_ma is now the current at the corner with the code that the same
       die found at 25 C and nominal supplies. Every RF bench uses that code
       too. The current right after a trim at the corner's own conditions is
       kept as iq_fresh_ma. The bias must budget and compensate temperature
       and vps drift, which is work for the corners.
     - Row iq_trim on the held code; row iq_fresh.
   * - R2
     - serious
     - The gate ladder's time constant is 15 to 25 ns (36 to 60 cycles), so
       overdrive read peaks over about one time constant and the sweep moved
       about 15 cycles a step. A settled peak above 2.0 V could read below.
     - The sweep and overdrive accept a window only when the next one
       repeats it (output power within 0.05 dB, DC power within 1%, mean
       gate voltages within 5 mV) and otherwise print no figure. The g1 feed
       was cut from 17 kohm to about 180 ohm. The cycle counts follow from
       the settling seen at ss: 56 cycles a sweep level (952 in all, above
       the plan's 400) and 120 for overdrive.
     - ``sweep`` and ``overdrive`` benches.
   * - R3
     - serious
     - Start-up was only shown on a supply ramp, which pushes current through
       device capacitance into the loop. With vdd static and en rising, or en
       low then high again, the bias may stay at zero current.
     - The startup bench also raises en after the supplies have settled with
       en low, and again after 2 us off. settle_us is the longest of the
       three, with no number when any fails.
     - ``startup`` row.

Changes since the plan
----------------------

The first cut changed the plan in these places. Each was worked through
the same cases (headroom, stability and start-up at the worst corner) with
the benches above.

- The two grounds are tied on chip by 78 pF in match_inter. The current that
  charges g1 flows from the driver's source on vss to the stack's source on
  vss_ps. Without the tie it crossed both ground bonds, vss bounced, and the
  vb_ps diode rectified the bounce, so vb_ps fell from 0.72 to 0.58 V at full
  drive. The stack current on vss_ps is still read alone, because the tie
  carries no DC.
- match_out's supply decoupling returns on vss_ps, the stack's own ground.
  On vss the whole amplifier had a Rollett K of -1.2 at 3.0 GHz.
- g1 and the replica gate are fed from vb_ps through about 180 ohm each, with
  20 pF on vb_ps, in place of a 20 um long res_high_po (see R2).
- The trim comparator is the five-transistor OTA followed by a pfet gain
  stage that copies the OTA load, then the inverter. The plain OTA into the
  inverter left 2 to 5 mV of systematic offset.
- Every multiplied kit MOS device is written ``m=N mult=N``, because the kit
  passes ``mult`` only to its mismatch term.

Second round: the first whole circuit
-------------------------------------

The first whole circuit was read as a designer reads it (netlists, bench
code, and the waveforms of one ``signoff run`` at every corner), and the
specification and revised plan were worked through again for the trim and the
layout. Cases 10 to 21 came out of that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 10
     - serious
     - A shipped part runs at every corner with the code it stored at 25 C.
       The first cut held 4.30 to 7.54 mA that way (means: ss_cold 4.54,
       ss_hot 5.17, tt 6.09, ff_cold 7.13, ff_hot 7.30 mA), because the
       bottom device's drain follows vps/4 while the vb_ps diode sits at its
       own Vgs, and the DAC's pfet copies follow vdd.
     - Second bias generator (see B1 to B10): a reference flat over
       temperature, a cascoded DAC, and a reference device held at the
       bottom device's own drain voltage by a loop.
     - Row iq_trim on the held code at every corner with 20 samples;
       ``make drift`` shows each share apart (Held-code drift record).
   * - 11
     - serious
     - The first drift budget (±2% temperature, ±1% vdd, ±1.5% vps, sigma
       1.2%) adds to about 7% in the worst of 20 samples, because both
       supplies move together at the corners. A part screened at 5.70 mA
       then reads 5.44 mA at ss.
     - Budget re-split: ±1.5% temperature, ±1% both supplies, ±1.5%
       quantisation of the calibrated trim, sigma 0.5% residual. Final-test
       screen at 6 mA ±3.5%.
     - Row iq_trim; the trim bench's iq_test_ma against the screen.
   * - 12
     - serious
     - The replica's threshold mismatch against the bottom device leaves 1.5
       to 2% sigma even at 1:1, because the kit's vth0 and voff terms both act
       at this current density.
     - Calibrated trim: a second search with itrim scaled by the vss_ps
       reading, which cancels the replica, the itrim mirror, the comparator
       offset and the replica's return current. The trim bench runs both
       searches as the tester does.
     - Row iq_trim at every corner with 20 samples.
   * - 13
     - serious
     - A mission-mode loop that held the stack's own current at 6 mA would cap
       the mean current under drive, and Psat near 10 dBm at ss_hot.
     - The bias sets only a voltage: its loop holds a separate reference
       device at the filtered s2 voltage and never senses the stack's current.
     - ``sweep`` at ss_hot (rows psat, function).
   * - 14
     - serious
     - The synchroniser leaves the analog path two clocks per bit, not four.
       An 8-LSB step that settles to 0.1 LSB in 4 us is still 0.9 LSB off at
       2 us. The first search also started 2.2 us after a 1 us ramp, before
       the bias had started at ss_hot (3.1 us).
     - vb_ps, s2 and cmp within 0.1 LSB 1.5 us after every code change; the
       search starts after the bias is ready.
     - The trim bench's settle_lsb and start margin figures, at every corner.
   * - 15
     - serious
     - Psat at ss_hot was 13.30 dBm on the schematic, 0.3 dB over the
       limit, and the drawn core only adds capacitance.
     - Margin raised on the schematic before drawing, aimed at 14 dBm on the
       extracted core.
     - Row psat on the extracted core.
   * - 16
     - serious
     - The deep n-well junctions of devices 2 to 4 (and of the ladder's
       diodes) were not simulated, and Magic does not extract them. They load
       s2 to d4 at 2.4 GHz, and a junction that forward-biases at full drive
       injects into the substrate.
     - The junctions are simulated with the kit's pw2dn and ps2dn diode
       models at the drawn areas, in a block beside the extracted cell
       (spice/pa_stack_wells.spice). The drawn cell has one substrate net.
     - ``overdrive`` prints well_fwd_v; project row well_forward, at most
       0.3 V at every corner.
   * - 17
     - minor
     - K and delta hold at the quiescent point only, so a parametric or
       low-frequency oscillation at full drive would pass every row.
     - The overdrive bench prints the largest output tone that is no
       harmonic of 2.4 GHz.
     - Project row spur, spur_dbc at most -40 dBc at every corner.
   * - 18
     - minor
     - match_out is a high-pass section, so at tt and full drive H2 is
       -12 dBc and H3 -18 dBc.
     - The sweep prints h2_dbc and h3_dbc; the output section is traded
       against Psat (see Design failures).
     - ``sweep`` figures, recorded in the README.
   * - 19
     - minor
     - The driver's peak reached 1.96 V at ff_cold, under the project row of
       2.0 V but above the devices' 1.8 V rating.
     - Lowered where it costs no specification row.
     - Project row driver_stress.
   * - 20
     - minor
     - A trim at a corner's own conditions can end on a rail code when a
       process-extreme die's drift points outward.
     - Three spare codes at each end of the DAC span.
     - Project rows trim_rail and trim_rail_corner.
   * - 21
     - minor
     - The replica's current shares the vss_ps return during the trim only,
       which moves the trimmed current by 0.4 to 0.8%.
     - Cancelled by the calibrated trim, whose second search sees the same
       return current.
     - Row iq_trim.

Bias and trim plan review
-------------------------

The plan for the second bias generator (Bias and trim plan) was worked
through before it was built, from the specification and that page alone,
with small decks on the kit for the device figures. The plan carries the
fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - DAC headroom at vdd 1.62 V, ss_cold. A long-L pfet diode master needs
       1.14 to 1.28 V of Vsg, so cascoded units at the master's Vsd top out at
       0.2 to 0.35 V against an output node of 0.65 to 0.98 V. A master fed
       straight by the resistor current needs about 2.1 V.
     - Low-voltage cascodes with about 0.25 V across master and units, the
       master fed from a cascoded nfet copy of the summed resistor currents.
     - Row iq_trim at ss_cold; the DAC output at vdd 1.62 V.
   * - B2
     - serious
     - The CTAT and PTAT loops of the reference each have a zero-current
       state. One start-up branch on their sum is released by either loop,
       leaving 41% or 59% of nominal. An operating point at -40 C came out
       with the PTAT loop off.
     - As built, the PTAT pair's diode is fed from the summed master, so the
       two branches are coupled and have one non-zero state, and one start-up
       branch serves both. Start-up is shown by transients only.
     - ``startup`` bench at every corner prints ctat_ua and ptat_ua, both
       running at all five corners.
   * - B3
     - minor
     - A 1 us low-pass on s2 lets the reference drain lag a code step, 0.12
       to 0.20 LSB off at 1.5 us.
     - s2 low-pass of 140 ns (100 kohm and 1.4 pF).
     - Project row trim_settle (settle_lsb at most 0.1, 20 samples at every
       corner).
   * - B4
     - minor
     - A loop at 1 MHz and 45 degrees leaves 0.15 LSB at 1.5 us after a
       16-LSB step.
     - Designed for 60 degrees of phase margin or 1.3 MHz at 45; built 73 to
       78 degrees at 3.7 to 9.9 MHz.
     - ``loop`` bench, project row loop_pm; row trim_settle.
   * - B5
     - minor
     - An OTA tail sized for bandwidth alone (0.6 uA) slews the 21 pF on
       vb_ps in about 27 us at ss_cold, so the search would start on a rising
       bias.
     - Tail of one unit current (about 5 uA) from a cascoded feed.
     - Project row trim_start (start_margin_us at least 0); ``startup``.
   * - B6
     - minor
     - At s2 of 0.65 V (ss_cold) an OTA pair at 1 uA/um has no tail headroom.
     - Pair of 100/0.5 at about 0.04 uA/um. As built, s2 sits at 0.56 V at
       ss_cold, below the case's 0.65 V, and the tail has about 10 mV; the
       loop still holds 76 degrees there, with little headroom to spare.
     - ``loop`` bench at ss_cold (row loop_pm).
   * - B7
     - minor
     - The plan took the bottom device as weak inversion. At 5 uA/um it is in
       moderate inversion (gm/Id 14 to 20 /V, Vgs 0.63 to 0.78 V).
     - Figures corrected; the OTA's output range and the mismatch arithmetic
       use them.
     - Bias and trim plan.
   * - B8
     - minor
     - A capacitor on the reference drain would bring its pole from above
       100 MHz down to 3 to 5 MHz and cost 11 to 18 degrees.
     - No capacitor there; any zero goes on the OTA output.
     - ``loop`` bench.
   * - B9
     - minor
     - An LSB of 1.5% at mid-code is 1.85% at code 3, and the temperature
       slope of the reference-to-stack threshold mismatch (sigma 0.3 to 0.6%
       at -40 C) exceeds the 0.5% residual. With both, P(worst of 20 > 6%)
       is about 4%.
     - Not done as proposed: the 25 C codes must cover the resistor corners
       and the 1:20 reference device's mismatch (about 2.7 codes sigma), so
       the LSB is 1.8% at mid-code and 2.2% at code 3 (42 base units). The
       calibrated trim still holds the worst sample at -2.7% and +3.8%.
     - Row iq_trim with 20 samples at every corner.
   * - B10
     - minor
     - A first search that ends on a rail breaks the correction: the second
       search can land on the same rail and pass the screen.
     - The tester rejects a die whose first search raised err.
     - The trim bench's err and stored figures (rows trim_rail,
       trim_rail_corner).

Cases worked with no fault: the CTAT and PTAT sum on res_high_po held -0.21 to
+0.18% over -40 to 85 C at ss, tt and ff with ideal mirrors; full drive pulls
vb_ps down 6 to 11 mV through the loop; RF on g1 and s2 is not rectified to
any figure that matters; the loop has no wrong resting state; the calibrated
trim's arithmetic gives ±1 LSB. The supply share and self-heating were not
checked by the review.

Third round: the drawn core and the whole specification built
-------------------------------------------------------------

Once every part of the specification was built, the design was read again
as a designer reads it: the netlists and comments of every block, the layout
and finger-merging scripts, the configurations, the pending list, the faults,
and the waveforms of a clean-clone CI run device by device at full drive at
ss_hot, tt and ff_cold. A diagnostic run with ideal elements at ss_hot (load,
second-harmonic termination, drive at g1, well connection) measured where the
missing power went. Cases 22 to 29 came out of that reading. The failing
cases quote the CI run of commit bde5268.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 22
     - serious
     - Psat 11.88 dBm and PAE 17.7% at ss_hot on the extracted core, against
       13 dBm and 20%. At full drive the bottom device swung 0.59 V and sat
       in its knee while devices 2 to 4 added 0.2 to 0.3 V each, and d4 swung
       1.28 V of the 2.7 V rail. match_out lost 0.95 dB at Psat, 0.40 dB of
       it where the choke's RF current returned through the 8 ohm damped vps
       decoupling. With ideal elements, a lossless 40 to 65 ohm load with a
       2f0 short at d4 gave 13.8 to 14.3 dBm, and deep n-wells held at their
       drains' DC through 20 kohm gave 12.85 dBm.
     - Each deep n-well of devices 2 to 4 sits at its drain's DC through
       11 kohm, drawn in the cell, so its two junctions are in series at RF.
       match_out has a 4.5 nH choke with its own 20 pF return, a 2f0 trap at
       d4, a low-pass L-section that presents about 45 ohm, and damping on
       the supply bond alone. The gate networks were resized so each device
       carries about a quarter of d4's swing, and the driver's feed and gate
       shunt were retuned for its stress and the gain at the crossings.
     - Rows psat, pae_sat and function on the extracted core at every
       corner; the sweep's loss_db, share1 to share4 and vds1_v to vds4_v;
       rows well_forward and stability_k.
   * - 23
     - serious
     - The Iq row read vss_ps, which also carries the bias's 1:20 reference
       device (about 0.3 mA), and the trim aimed that sum at 6 mA. The stack
       then sat near 5.71 mA, and the worst sample read 5.884 mA at ss_hot,
       about 5.60 mA in the stack itself.
     - iq_ps_ma and iq_fresh_ma are the stack's own drain current, read by a
       0 V probe that the benches place between d4 and match_out. The tester
       still reads vss_ps, takes 20/21 of it as the stack's current, aims the
       first search at 6 mA and scales the second by that figure, and screens
       it at 6 mA ±3.5%.
     - Rows iq_trim and iq_fresh at every corner with 20 samples; the trim
       bench's tester_error_pct.
   * - 24
     - serious
     - The gate ladder's current is (vps - 4 Vgs)/(4 R): about 14 uA at
       ss_cold, a tenth of the stack's density, and above the 150 uA budget
       at ff and 3.3 V. The taps track Vgs only near tt and gate 2's time
       constant reaches 15 ns at ss_cold.
     - Not fixed. At ss four diode drops at the stack's 5 uA/um exceed the
       2.7 V rail, so no string from vps can feed the diodes at that density,
       and a string that holds ff within 150 uA starves ss further and cost
       0.3 dB of Psat at ss_hot. The taps' error and gate 2's time constant
       are stated per corner (Design failures, Power stage) and the case is
       listed as open.
     - The sweep's vds1_v to vds4_v at every corner; signoff/pending.
   * - 25
     - minor
     - Stress, driver stress and well forward bias were read over the last 20
       of 240 cycles, so a burst's leading edge was never judged. It added
       13 mV on the stack and 23 mV on the driver at ff_cold.
     - The overdrive input starts with no RF and its peaks are read over the
       whole burst from the RF onset, at 256 points a cycle, because the top
       device's Vds peaks in a spike about 10 ps wide that 64 points read
       19 mV low. Spurs stay on the settled end.
     - Rows stress, driver_stress and well_forward.
   * - 26
     - minor
     - Two entries marked open in the design failures (gate 2's 15 ns at
       ss_cold and 0.438 V at g1 at ss_hot) were missing from the pending
       list.
     - Every open entry of the design failures stands in signoff/pending with
       its figure.
     - signoff/pending, which CI prints.
   * - 27
     - minor
     - The spur row's 60-cycle window resolves 40 MHz bins, so it is blind
       near each harmonic, where sidebands of the vb_ps loop (4 to 10 MHz) or
       of the ladder would sit.
     - The row's text states the offsets from each harmonic that it covers.
       The loop bench's phase margin covers the loop.
     - Rows spur and loop_pm.
   * - 28
     - minor
     - The stack bench ran 120 cycles, fewer than the 140 that the gate
       networks need at ff_cold, and checked only the output power for
       settling.
     - It uses the shared settling check with the gate means, over a run
       long enough for ff_cold, and reads its peaks over the whole burst.
     - Row stress of signoff/pa_stack.toml.
   * - 29
     - minor
     - pa_replica's comment said its gate had the same quarter feed as g1;
       pd of the itrim mirror, the itrim switch and the comparator's pair was
       written 0.56 or 1.12 for 20.56 or 21.12; the trap comment's
       frequency was wrong; XMFOLLOW's deep n-well had no junctions.
     - Comments and perimeters corrected, the follower's well junctions
       added, and the trap replaced with the new output network.
     - The netlist rules' tests; trim at every corner.

Fourth round: the headline met, the off state and the power modes
------------------------------------------------------------------

With the headline met, the design at commit 66bf785 was read again block by
block against the kit's cards, with the waveforms of a clean-clone CI run and
copies of the start-up deck run with en tied low (tt, ff_hot) and with vps
switched on after vdd (ff_cold). The plan's new Power modes section was then
worked by arithmetic on that run's figures and the kit's models. Cases 33 to
36 broke the first draft of the low-power mode and were fixed in the plan
before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 30
     - serious
     - With en low the amplifier stayed on: 186 uA from vdd and 122 uA from
       vps at tt, 314 and 385 uA at ff_hot, vb_ps at 0.17 to 0.29 V. The vb_ps
       amplifier's output pfet held a path from vdd once s2 floated up, and
       the gate ladder had no enable.
     - With en low every branch of pa_bias is off: the loop amplifier's
       internal nodes, its tail, the reference device and the cascode gates
       are parked, and the bleed resistor of the cascode bias is opened. The
       ladder opens at both ends. The off bench reads 1.2 uA from vdd and
       7.4 uA from vps at ff_hot.
     - Rows off_vdd and off_vps at every corner (off bench, both power-up
       orders, from a transient).
   * - 31
     - serious
     - trim_settle charged a full LSB to a trial 0.08 LSB from the
       comparator's trip at ss_cold, where either decision is right, and
       0.24 LSB to vb_ps on a trial 15 LSB from it, where none can flip.
       What moves a code, a settling error larger than the trial's own
       overdrive, was not measured.
     - Each decided trial's cmp, as the synchroniser's first flop samples it
       two clocks after the trial code, is compared with the sign of the
       trial's settled input (rep_d against s2, scaled to LSB by its change
       per code near the trip, with the trip moved by no more than the
       comparator's settled levels require). The 0.1 LSB bar stays for every
       trial within 1 LSB of the trip. A trial farther out can change its
       decision only by a settling error larger than its overdrive, which the
       decision count measures, so it needs no settling bar of its own. The
       one mid-level cmp at a sampling edge in 200 dies (ff_hot) was a static
       13% of vdd that the flop reads low, as it should. A level caught
       mid-swing has a whole clock (1 us) to resolve in the first flop before
       the second samples it, against resolution time constants of tens of
       picoseconds in sky130hd flops, so no such state reaches the search.
     - Rows trim_decision and trim_settle at every corner with 20 samples;
       the all-trial figure settle_all_lsb is printed beside them.
   * - 32
     - serious
     - Opening the ladder at its foot alone leaves g4 at vps through R4, g3
       and g2 a diode drop or two below, and s2 following g2, so M1 and the
       foot switch see 1.9 to 2.4 V at vps 3.3 V. The same happens when vps
       rises before vdd.
     - A 200 um pfet opens the ladder's vps end. Its drive is a chain from
       vps to vss whose cascode gates sit on quiet taps of their own 2 Mohm
       string, so no device sees more than about vps/2, and it stays off
       while vdd is absent. An unswitched 1 Mohm string holds s2 to s4, and
       each gate sits on its own source through 500 kohm. All of it is drawn
       in pa_stack.
     - Row off_stress at vps 3.3 V with vps before and after vdd (1.24 to
       1.34 V), and the planted fault that leaves the head switch on.
   * - 33
     - serious
     - The first draft of the low-power mode switched the reference device
       from 1:20 to 1:80, which at the same DAC current puts 24 mA in the
       stack, not 1.5 mA, and left the switched part untrimmed without a
       budget.
     - 1:5, or an equivalent DAC scaling; the low-power current held to
       ±20%, with the trim run in high-power mode.
     - The low-power mode's rows, when it is built.
   * - 34
     - serious
     - A low-power gain of at least 10 dB cannot come from bias scaling: in
       weak inversion a quarter of the current costs the stack 10 to 11 dB
       and the driver 6 to 9 dB, leaving -1 to +3 dB at ff_hot.
     - The mode is judged at 0 dBm available input, where it must deliver at
       least 0 dBm.
     - The low-power output row, when it is built.
   * - 35
     - serious
     - 20 mW of DC power at 0 dBm out misses at ff_hot (20.3 to 20.9 mW with
       the ladder and reference on), and the draft's switched capacitor at
       rf_out lowers the stack's load and would stand 2.86 V peak.
     - At most 22 mW; no switch at rf_out.
     - The low-power DC power row, when it is built.
   * - 36
     - serious
     - A low-power current row in its own bench repeats the final-test trim
       100 times, 7 to 12 minutes of CI, on a run already at 31 minutes.
     - The low-power current is read in the trim bench's held-code deck, and
       the existing benches are brought down first (row 41).
     - CI time on a clean clone, in the README.
   * - 37
     - minor
     - The vps node looked like 1.68 - j2.72 ohm at 2.4 GHz, so about half of
       the choke's RF current returned through the 6 ohm damping, and the
       output network lost 0.61 dB at Psat at tt, ff_cold and ff_hot.
     - The choke's return is 40 pF instead of 20 pF. The loss at tt is
       0.54 dB, K holds at ff_cold and ss_cold, and the one-strip damping
       fault is still caught.
     - The sweep's loss_db at every corner; row stability_k.
   * - 38
     - minor
     - The sweep's gain_ss_db was read at -20 dBm, where the stage already
       expands (23.6 dB against S21's 22.0 dB at tt), and the model's
       expansion sat on its 12 dB bound at ss_cold.
     - The figure is named gain_low_db for what it is, the gain over the
       three lowest levels that op1db is taken against, and S21 stays the
       small-signal gain. The fit starts from more points and lands inside
       its bounds at ss_cold (8.2 dB).
     - The sweep and model benches; row model_op1db.
   * - 39
     - minor
     - match_in's DC block comment gave 3.1 pF and 13 ohm; two 28 um MIMs
       are about 3.18 pF, 21 ohm at 2.4 GHz.
     - Comment corrected.
     - Netlist reading.
   * - 40
     - minor
     - At the fast corners the top device carried 0.18 to 0.20 of d4's swing
       and device 3 0.29, outside the ±20% judged at ss_hot alone, and the
       driver peaked at 1.905 V at ff_cold against the plan's 1.8 V aim.
     - The datasheet's margins table gives each device's share and the
       driver's peak at every corner, and says where they stand.
     - The datasheet, generated from the CI run.
   * - 41
     - minor
     - The ff overdrive decks ran twice, once for the rows at vps 3.3 V and
       once at their own vps, also 3.3 V. The whole CI run took 31 minutes.
     - Every trim deck and the held-code deck run under the Gear rule at
       reltol 3e-3 and keep only the vectors they read, with the same codes,
       currents and settling figures as the trapezoidal deck at 1e-4 in about
       a third of its time; the RF benches' final-test trim is the trim bench's
       deck. The sweep and model transients run on KLU, and every RF
       transient keeps only the vectors it writes. The drawn stack's own sign-off simulates the merged extraction,
       and runs beside the whole amplifier's at normal priority, the latter
       at nice 10 with five cores for each fault. The duplicate ff overdrive
       runs stay, and are counted in the time. The clean-clone run of commit
       bb2525d took 20 min 48 s.
     - CI time on a clean clone, in the README.
   * - 42
     - minor
     - The stack drew 49.7 mA for about 10 ns when en fell at ff_cold.
     - The reference stopped feeding vb_drv at once, the driver's drain rose
       within 10 ns and stepped g1 up through the interstage while vb_ps
       still held. vb_ps is now pulled down first, and the reference, vb_drv
       and the ladder follow an RC-delayed enable about 60 ns later. The
       largest stack current after en falls is the settled 7.3 mA.
     - Start-up bench at every corner.
   * - 43
     - serious
     - At en's fall the foot opened before the head switch and MN1's drain
       followed s3: 2.06 V on M1, 2.51 V on MN1 (ff_hot).
     - fg delays the foot's opening; xn sits on s23.
     - Row off_edge_stress.
   * - 44
     - minor
     - The datasheet allowed en high at the reset code and drive with en low,
       and gave no largest input power.
     - Mission mode, Ports, Off state and Operating conditions state the
       order of use and +5 dBm at most.
     - The datasheet.
