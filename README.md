# glostack

glostack is a 2.4 GHz transmit power amplifier hard macro for the radio of a
wearable health patch, on SKY130. A class-AB common-source driver on the
1.8 V rail (vdd, 1.62 to 1.98 V) drives a four-device stacked power stage on
the 3 V rail (vps, 2.7 to 3.3 V) into 50 ohm. Stacking four 1.8 V devices
splits the drain swing four ways, so each device stays within its rating
while the optimum load stays near 50 ohm. The stage's 6 mA quiescent current
is trimmed at final test by a successive-approximation controller
(SystemVerilog), a 5-bit current DAC and a quarter-size replica of the bottom
stack device. The power stage is drawn (layout/pa_stack.py), and every bench
of the whole amplifier simulates its extraction.

```
 rf_in - match_in - pa_driver - match_inter -+- pa_stack (4 devices, RC gate networks, Vgs-tracking ladder) - match_out - rf_out
                       ^ vb_drv              | g1        ^ s2 (bottom drain)
 dac[4:0] --> pa_bias (flat reference, 5-bit DAC, vb_ps loop) - vb_ps -+- pa_replica <-- itrim (tester)
        ^                                                           |   rep_d
        |                                                           +-> trim_comparator --> cmp
   trim_sar (SystemVerilog) <---------------------------------------------------------------+
```

## Results

Every figure below is from the run of `.ci/run` on a clean clone of the
commit before the one that added this table (2026-12-22), in which
`signoff run signoff/glostack.toml` ended in SIGNOFF OPEN and
`signoff run signoff/pa_stack.toml` in SIGNOFF PASS. The whole amplifier
ran with pa_stack from its extracted layout and every other block as a
schematic with estimated wire loads (signoff labels such a run "schematic"
because not every block is drawn). Each column gives the worst of that corner,
over 20 mismatch samples where the row has them. tt is 1.8 V, 3.0 V and 25 C;
ss_hot 1.62 V, 2.7 V and 85 C; ss_cold the same at -40 C; ff_cold and ff_hot
1.98 V and 3.3 V at -40 and 85 C.

| Figure (bench) | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Saturated output power, dBm (sweep) | at least 13 | 15.47 | **11.88** | 13.79 | 18.12 | 16.06 |
| PAE at saturation, % (sweep) | at least 20 (stretch 30 at tt) | 25.61 | **17.74** | 24.53 | 32.06 | 24.94 |
| Output 1 dB compression, dBm (sweep) | stretch: at least 11 | 14.66 | 10.88 | 12.50 | 16.09 | 15.38 |
| Small-signal gain at 2.4 GHz, dB (sparam) | at least 15 | 20.04 | 16.97 | 23.33 | 25.81 | 16.46 |
| Least Rollett K, 0.1 to 10 GHz (sparam) | above 1 | 2.43 | 2.32 | 1.27 | 1.71 | 4.38 |
| Largest \|delta\| (sparam) | below 1 | 0.939 | 0.934 | 0.929 | 0.945 | 0.949 |
| Power-stage Iq with the final-test code, mA (trim) | 5.64 to 6.36 | 5.90 to 6.10 | 5.88 to 6.06 | 5.89 to 6.12 | 5.97 to 6.19 | 5.94 to 6.15 |
| Iq after a trim at the corner's own conditions, mA (trim) | 5.64 to 6.36 | 5.90 to 6.10 | 5.94 to 6.08 | 5.94 to 6.08 | 5.91 to 6.11 | 5.94 to 6.05 |
| Trim settling 1.5 us after a code change, LSB (trim) | at most 0.1 | 0.017 | 0.050 | **1** (1 sample) | **1** (1 sample) | 0.007 |
| Start margin of the first search, us (trim) | at least 0 | 6.61 | 5.41 | 1.96 | 7.42 | 7.42 |
| Quiescent DC power, both rails, mW (trim) | at most 60 | 29.4 | | | | |
| Phase margin of the vb_ps loop, degrees (loop) | at least 45 | 76.8 | 74.7 | 77.7 | 73.9 | 79.2 |
| Bias start-up, us (startup) | at most 10 | 2.19 | 3.15 | 4.37 | 1.55 | 0.88 |
| Peak stress of a stacked device at vps 3.3 V, V (overdrive) | at most 2.0 | 1.60 | 1.50 | 1.58 | 1.68 | 1.55 |
| The same, drawn stack alone, V (stack, signoff/pa_stack.toml) | at most 2.0 | 1.62 | 1.51 | 1.61 | 1.68 | 1.55 |
| Peak stress of the driver at vps 3.3 V, V (overdrive) | at most 2.0 | 1.68 | 1.75 | 1.77 | 1.92 | 1.89 |
| Largest well-junction forward bias, V (overdrive) | at most 0.3 | 0 | 0 | 0 | 0 | 0 |
| Largest non-harmonic output tone, dBc (overdrive) | at most -40 | -71.1 | -74.3 | -72.5 | -70.0 | -73.1 |
| H2 at +5 dBm, dBc (sweep) | recorded | -13.6 | -10.4 | -11.4 | -19.3 | -14.4 |
| H3 at +5 dBm, dBc (sweep) | recorded | -22.9 | -23.8 | -23.8 | -19.5 | -23.1 |

Every trim at final test and at each corner's own conditions ended off the
rails (err 0), and a trim with itrim open ended with err high. Figures in bold
miss their row. Saturated output power and PAE at ss_hot are unmet after three
recorded attempts (doc/failures.rst): the p-well junctions of the deep n-wells
across devices 2 to 4 and the damping they force cost about 2 dB at ss_hot.
Trim settling misses in one sample each at ss_cold and ff_cold, where a trial
code sat within the comparator's resolution of its threshold and cmp was still
moving at 1.5 us. The controller's own benches and its flow are not built yet,
and the Verilog-A model came after this run (doc/model.rst, with its fine sweep
in doc/model_sweep.rst). `signoff/pending` lists every open row and part with its figure or
reason, and CI prints it.

The planted faults are caught: gate 3's capacitor drawn at gate 4's size fails
LVS of the drawn stack, and one strip of the driver's gate shunt left out takes
the least K below 1.

## Commands

    make sim      # trim and power sweep at typical: Psat, PAE, gain, OP1dB and Iq
    make check    # pytest, then signoff run on every configuration in signoff/
    make drift    # held-code current against temperature, vdd and vps, into doc/drift.rst
    make layout   # draw pa_stack into build/layout/pa_stack.gds (make layout-png redraws its picture)
    make extract  # extract it and merge its fingers for the whole amplifier's benches
    make crossings  # shortest benches at the crossings of the ranges, into doc/crossings.rst
    make model    # compile the Verilog-A model with OpenVAF into build/model/glostack_pa.osdi
    make model-sweep  # fit the model at every corner and sweep it finely, into doc/model_sweep.*

On a fresh machine both commands set up a virtual environment in the clone
(`.venv`, with numpy, scipy, pytest and matplotlib from PyPI) and build the
controller with Icarus. `make trim-open` runs a trim with the itrim pin left
open, which must end with err high (err 1 at tt in the run above).

The project needs `signoff`, the sign-off command installed on this machine.
Its last line is the verdict, and only SIGNOFF PASS is signed off. While
pending rows remain, a clean run ends in SIGNOFF OPEN.

## Ports

| Port | Kind | Description |
|---|---|---|
| rf_in, rf_out | RF | 50 ohm, AC-coupled on chip |
| vdd | supply | 1.62 to 1.98 V: driver, bias, replica, comparator, logic |
| vps | supply | 2.7 to 3.3 V: power stage through match_out, and its gate ladder |
| vss, vss_ps | ground | vss_ps is the stack's and replica's own return, tied to vss on chip only through 78 pF |
| en, sense_en | logic in | bias on; replica and comparator on |
| dac4 to dac0 | logic in | trim code from trim_sar |
| cmp | logic out | comparator decision, high when the replica is too weak |
| itrim | analog in | reference current sunk by the tester during trim |

## Bias

pa_bias sums two currents in one pfet master: Vgs/R from a self-biased nfet
loop (falls with temperature) and the source-resistor current of a 1:8
weak-inversion pair (rises with it). At about equal shares their sum stays
within 0.5% from -40 to 85 C at tt, ss and ff. The master and every DAC unit
are 16/0.15 pfets at the same 0.22 V of Vsd under 0.5 um cascodes, so the DAC
output follows neither vdd nor its own output voltage. The DAC is 42 base
units plus binary bits of 16 to 1 units, switched at the cascode gates.

The DAC feeds a reference device, a 1:20 copy of the bottom stack device in
its finger geometry with its source on vss_ps. A single-stage amplifier drives
vb_ps (and with it g1 and the replica gate) until the reference device's drain
sits at s2 low-pass filtered over 140 ns. The loop only ever sees the DC
voltage of s2, never the stack's current, and its dominant pole is the 20 pF
on vb_ps inside pa_stack. The reference device's 0.3 mA returns on vss_ps and
is part of the trimmed 6 mA.

## Trim

At final test both supplies are at nominal and the part is at 25 C. The
tester asserts en, waits 10 us for the bias to start (the start-up row's
limit), and runs two searches with no RF input:

1. It sinks itrim = 6 mA x 20/21 / 4 plus half an LSB (1.45 mA) and pulses
   start. After done it releases itrim and reads the vss_ps current I1.
2. It sinks itrim x 6 mA / I1, pulses start again, and reads I2 after done.

trim_sar tries each bit from the MSB down, four clocks of the 1 MHz trim clock
per bit, and keeps a bit while the comparator reports the replica too weak. It
raises done after 21 clocks, and err when a search ends on code 0 or 31. The
tester stores the second code only when both searches raised done and neither
raised err, and I2 lies within 6 mA ±3.5%. The second search cancels every
error that scales the replica's reading against the stack: the replica's
threshold mismatch, the itrim mirror, the comparator's offset and the
reference device's share of vss_ps. In mission mode the host writes the code
back through load.

## Layout

pa_stack is drawn by a klayout.db script, layout/pa_stack.py (`make layout`,
which writes build/layout/pa_stack.gds). Each stacked device is 240 fingers
of 5 um in five rows, its source and drain collected as combs at opposite
ends of the rows onto sheets that it shares with its neighbours, so that the
wiring adds only about 0.11 pF from drain to source. Devices 2 to 4 and the
ladder diodes 2 to 4 each sit in a deep n-well tied to their own drain, with
the p-well tied to their source. The cell has one substrate net, vss_ps, and
measures 127 by 256 um.

![pa_stack layout](doc/pa_stack_layout.png)

signoff/pa_stack.toml judges the drawn stack alone: Magic and KLayout DRC,
netgen LVS, and the stack bench on its extraction. In signoff/glostack.toml the
whole amplifier simulates the same extraction with its parallel fingers merged
into one device each (`make extract`, layout/merge_fingers.py), which gives
the same S-parameters to five digits in a fifth of the time. Magic carries the
deep n-well junctions as linear capacitors only, so their diodes sit beside the
cell in spice/pa_stack_wells.spice with the rest of the kit's junction
capacitance and their forward conduction.

## Benches

The benches are Python commands on the `glostack` package, run by signoff at
each corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Supplies and
grounds come through their bond wires (1 nH and 0.2 ohm on vdd and vps, 0.5 nH
and 0.1 ohm on vss, 0.1 nH and 0.05 ohm on vss_ps), rf_in from a 50 ohm
source and rf_out into 50 ohm.

Every bench starts with the trim at final test on the same die: the corner's
process and mismatch sample at 25 C and nominal supplies, with trim_sar
running in ngspice's d_cosim under Icarus. The RF benches then run at the
corner with that stored code held on the dac pins, as a shipped part does.

| Bench | What it runs | Figures |
|---|---|---|
| trim | calibrated trim at final test; the code held at the corner; a calibrated trim at the corner's own conditions | code, err, stored, iq_test_ma, code_first, iq_first_ma, itrim_second_ma, iq_ps_ma (held code at the corner), pdc_q_mw, code_corner, err_corner, iq_fresh_ma, settle_lsb, start_margin_us |
| trim_open | one search with itrim open | code_open, done_open, err_open |
| loop | vb_ps loop broken at the amplifier's output by double injection, stored code, mission mode | pm_deg, ugb_mhz, gm_db, dc_gain_db |
| startup | 100 us supply ramp with en high; en rising with the supplies up; en low for 2 us and high again | settle_us (the longest of the three, none when one fails), ctat_ua and ptat_ua (each reference branch after start-up) |
| sparam | .sp from 0.1 to 10 GHz, 201 points | gain_db, s11_db, k_min, delta_max |
| sweep | available input stepped from -20 to +5 dBm, 56 cycles a level | psat_dbm, pae_sat_pct, gain_ss_db, op1db_dbm, h2_dbc and h3_dbc at +5 dBm |
| overdrive | 240 cycles at +5 dBm, peaks over the last 20, spectrum over the last 60 | vstress_v, vg1_peak_v, vdriver_v, well_fwd_v (largest forward bias of a deep n-well junction, 0 when all stay reverse biased), spur_dbc (largest output tone that is no harmonic of 2.4 GHz) |
| model | the sweep's transistor run, the Verilog-A model fitted to it through the describing function, then the compiled model through the same source, levels and windows | op1db_error_db, psat_error_db, pae_error_pct, the fitted parameters (gain_db and the others in doc/model.rst), op1db_dbm and model_op1db_dbm |
| stack (signoff/pa_stack.toml) | the drawn stack alone, extracted, driven through match_in, the driver and match_inter at +5 dBm, loaded by match_out and 50 ohm, vps 3.3 V | vstress_v |

The trim bench judges the search's timing on its own waveforms. trim_sar
decides each bit on cmp as it stood two clocks after the trial code went out,
so settle_lsb is the largest distance of vb_ps and s2 from their settled values
1.5 us after the start of a search or any code change, in LSB (each scaled by
its settled change per code), with cmp counted as one LSB when it is not yet at
its final level there. It must stay under 0.1. start_margin_us is the time
from vb_ps settling within 0.1 LSB after power-up to the first start pulse.

The trim deck and every later deck of a run include the same header, with
its seed line, and the same netlist, and the device under test is the only
instance that draws mismatch. Each deck prints the threshold shift of the
bias's reference device and of the replica, two devices that stay schematic
when pa_stack runs from its layout, and a bench fails when these differ from
the trim deck's. That is how the RF decks are shown to see the same
mismatch draw as the trim.

Power is the 2.4 GHz fundamental from a DFT over whole cycles, taken on the
simulator's own time points. PAE is the output power less the delivered input
power, over the DC power of both rails in the same window. The sweep and
overdrive accept a window only when the next one repeats it (output power
within 0.05 dB, DC power within 1%, mean gate voltages within 5 mV); otherwise
the bench prints no figure.

## Run time

On this machine (8 cores) the whole `.ci/run` on a clean clone took 8 min 24 s:
the spec rows of signoff/glostack.toml 377 s (with 100 mismatch trims, each
with two searches) and its fault 18 s, and signoff/pa_stack.toml about 1 min 45 s
in all. `signoff sim signoff/glostack.toml trim --corner tt --samples 0` takes
about 14 s. The extracted stack is simulated with its fingers merged; finger by
finger, one sweep took 11 minutes. The sweep runs 952 RF cycles (17 levels of
56), above the plan's 400, because the stack's gate networks need about 40
cycles at ss to follow a 1 dB step; overdrive runs 240.

## Documents

- `doc/design_review.rst`: the reviews of the plan and of the bias and trim plan, with the fix and the cover of each case.
- `doc/bias_plan.rst`: the second bias generator and the calibrated trim, as planned and as built.
- `doc/drift.rst`: the held current against temperature and each supply (generated by `make drift`).
- `doc/crossings.rst`: the crossings of the specification's ranges (generated by `make crossings`).
- `doc/model.rst`: the Verilog-A model, its equations and its fit.
- `doc/model_sweep.rst`, `doc/model_sweep.csv`, `doc/model_sweep.png`: the fitted model's fine power sweep at every corner (generated by `make model-sweep`).
- `doc/failures.rst`: design failures met, with cause and fix, and the attempts on the rows still open.

## Tools and packages

signoff, ngspice 45, Icarus Verilog 13, OpenVAF and the SKY130 kit under
`$PDK_ROOT` are used as installed on the machine. numpy, scipy, pytest and
matplotlib come from PyPI, as the specification names them.
