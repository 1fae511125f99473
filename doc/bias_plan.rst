Bias and trim plan
==================

This page is the plan for the second bias generator and the calibrated
trim. It replaces the first cut's bias, which held the power stage at
6.09 mA at typical but at 4.30 to 7.54 mA at the other corners with the code
that the same die stored at final test (100 samples of
``signoff run signoff/glostack.toml``, first cut).

Why the first cut drifts
------------------------

The stack current is a mirror of the vb_ps diode, so it can only be as
steady as the current that the DAC puts into that diode and as the mirror
itself. Three things move it.

- The bottom stack device runs at about 5 uA/um, in moderate inversion
  (gm/Id of 14 to 20 /V, Vgs 0.63 to 0.78 V over the corners), with its drain
  at s2 (about vps/4, 0.675 to 0.825 V), while the vb_ps diode sits at its own
  Vgs. Drain-induced barrier lowering (eta of 0.04 to 0.07) then moves the
  mirror ratio about 10% each way between the slow and the fast supplies.
- The DAC is a pfet mirror whose units sit at another Vsd than their master,
  and the master copies the reference's sense device rather than its
  resistor current. Over 1.62 to 1.98 V the DAC output moves about 9%.
- The Vgs/R reference falls with temperature, because Vgs falls and the
  kit's res_high_po body has a positive coefficient (tc1 about
  +0.51e-3 /K in the kit's model).

Plan
----

The power-stage current is the product of three factors, and each gets its
own fix.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Factor
     - Circuit
     - Budget it must meet
   * - Reference current over temperature
     - Sum of a CTAT current Vgs/R1 (the present self-biased loop) and a
       PTAT current n(kT/q)ln(K)/R2 from a weak-inversion pair at 1:K with
       R2 in the larger device's source. Both on res_high_po, so R's
       coefficient cancels in part, and the ratio R1/R2 sets the zero
       slope at 25 C. Each loop has its own start-up injection, released
       by that loop's own current, because either loop can rest at zero
       current while the other runs.
     - ±1.5% of the held current from -40 to 85 C at tt, ss and ff
   * - DAC over vdd and output voltage
     - The master is fed from a cascoded nfet copy of the summed resistor
       currents. Master and units are long pfets (L 1 um or more) under
       low-voltage cascodes with about 0.25 V across each unit, so that every
       unit sits at the master's Vsd whatever vdd and the output node do,
       and the output reaches about 1.2 V at vdd 1.62 V.
     - Together with the reference, ±0.5% over 1.62 to 1.98 V
   * - Mirror from the DAC to the stack
     - The vb_ps diode becomes a reference device, a 1:20 copy of the
       bottom device in its finger geometry (larger where the mismatch
       share needs it), fed by the DAC. A single-stage OTA drives its gate
       (vb_ps) so that its drain sits at s2 low-pass filtered (100 to
       200 ns). It never senses the stack's current, only the DC voltage of
       s2. The 20 pF on vb_ps in pa_stack stays as the dominant pole. The
       reference drain gets no capacitor, because its own pole lies above
       100 MHz; a zero, where one is needed, goes on the OTA's output.
     - ±0.5% over vps 2.7 to 3.3 V at a fixed vdd

The plan was reviewed before it was built; the Design review lists the
findings (B1 to B10) and this page carries their fixes.

The loop holds the reference device at the bottom device's own drain
voltage in mission mode as well as during the trim. Under drive the mean of
s2 rises about 0.15 V, so the reference device's drain rises with it and
the loop lowers vb_ps by the barrier lowering of 0.15 V (6 to 11 mV, under 0.05 dB of Psat).
The sweep at ss_hot shows what this costs in Psat, and prints the mean
vb_ps at full drive against its quiescent value.

The OTA's input pair must work at s2 from 0.65 V (ss_cold, vdd 1.62 V) to
about 0.9 V (start-up, before the stack conducts), which decides an nfet
pair at L 1 um and at most 0.1 uA/um on a wide tail device. Its tail carries
at least 3.3 uA, so that it slews the 21 pF on vb_ps to its working point
within 5 us at ss_cold.

Calibrated trim
---------------

A 1:4 replica has about 1.5 to 2% current sigma against the bottom device in
weak inversion, where the kit's vth0 and voff mismatch terms add, and the
budget allows 0.8%. The tester therefore trims twice:

1. Both supplies at nominal, 25 C, en high, no RF. Sink itrim1 = 6 mA / 4
   plus half an LSB (1.515 mA at an LSB of 2%) and pulse start. After done,
   release itrim and read the vss_ps current I1 with sense_en low.
2. Sink itrim2 = itrim1 x 6 mA / I1 and pulse start again. After done, read
   the vss_ps current I2.
3. Store the code only when done is high and err low after both searches,
   and I2 lies within 6 mA ±3.5%. A die whose first search raised err is
   rejected, because the second search cannot correct from a rail code.

The second search cancels every error that scales the replica's reading
against the stack current: the replica's threshold mismatch, the itrim
mirror, the comparator's offset and the replica's own current in the
vss_ps return. It cannot cancel the first search's quantisation, so the
result lies within ±1 LSB of 6 mA rather than ±0.5 LSB. The LSB must
therefore be at most 1.5% of the trimmed current at every code in use, that
is at code 3, or the quantisation share grows past the budget below.

DAC span and LSB
----------------

The trim at 25 C and nominal supplies must cover the reference's process
spread (tt, ss, ff, with the corners' resistor spread) and 3-sigma mismatch,
with three spare codes at each end (codes 3 to 28). With an LSB of 1.5% at
code 3 that is about 0.82 to 1.18 of the mid-code current. The base and unit
currents are set from the spread measured with the new reference.

Budget
------

The held current at every corner and across 20 mismatch samples. At the
CI corners both supplies move the same way, so the systematic shares add.

.. list-table::
   :header-rows: 1
   :widths: 55 20

   * - Share
     - Budget
   * - Quantisation after the calibrated trim (±1 LSB)
     - ±1.5%
   * - Temperature, -40 to 85 C, after the 25 C trim
     - ±1.5%
   * - Both supplies together
     - ±1%
   * - Residual per die after calibration (DAC unit mismatch between the two
       codes, the temperature slope of the threshold mismatch between the
       reference device and the bottom device, the vss_ps reading)
     - sigma 0.5%, about ±1% at 1.9 sigma
   * - Sum
     - about ±5%, against ±6%

The final-test screen of 6 mA ±3.5% follows from the same table at 25 C
(quantisation and residual only).

Timing of the search
--------------------

trim_sar decides each bit on the comparator as it stood two clocks after the
trial code went out, because of its two-flop synchroniser. vb_ps, s2 and cmp
must therefore be within 0.1 LSB of their final values 1.5 us after every
code change at the slowest corner. This sets the loop's bandwidth at 1.3 MHz
or more, designed for 60 degrees of phase margin (the row asks 45 at every
corner), and the s2 low-pass at 200 ns or less. The search starts only after
the bias has started: the tester waits for the start-up time of the startup
bench (at most 10 us) before the first start.

What shows it
-------------

- trim bench: both searches as the tester runs them, the held code at the
  corner, the settling after each code change (settle_lsb), the time from
  power-up to the bias being ready against the start pulse.
- loop bench: loop gain and phase margin of the vb_ps loop at every corner
  (row loop_pm, at least 45 degrees).
- startup bench: the reference and the new loop start on a supply ramp and on
  en.
- sweep at ss_hot: Psat and the mean vb_ps at full drive.
- ``make drift``: the held current at one code against temperature (-40, 25,
  85 C) at tt, ss and ff, against vdd and against vps, recorded in
  the Held-code drift record.

As built
--------

The generator was built to this plan with four departures. The PTAT pair's
diode is fed from the summed master, so the two reference branches are
coupled, have one non-zero state and share one start-up branch. The LSB is
1.8% at mid-code and 2.2% at code 3 (42 base units), because the 25 C codes
must also cover the 1:20 reference device's mismatch; the calibrated trim
still holds every sample inside the window. The reference device's source is
on vss_ps and its 0.3 mA is part of the reading, so the first itrim is scaled
by 20/21. At ss_cold s2 sits at 0.56 V, below the 0.65 V assumed above, and
the loop amplifier's tail has little headroom there. The README gives the
figures of the whole run.
