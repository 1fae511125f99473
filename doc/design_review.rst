Design review
=============

The plan was reviewed before any design work by working concrete cases
through it: headroom, range, stability and start-up at the worst corner, the
trim's sequences, and the CPU time of the longest run. A second reading of the
plan and the specification added cases R1 to R3. Each row gives the failing
case, its severity, what was changed, and the test or run that covers it now.
"Pending" names the part that will bring the cover, and that part stands in
``signoff/pending`` until it lands.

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
       high); rows trim_rail and trim_rail_corner. The logic bench with a
       stuck comparator and a reset mid-trim is pending.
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
     - Pending: the model and its bench.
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
