Behavioural model
=================

glostack_pa (model/glostack_pa.va) stands in for the whole amplifier in system
simulations and in the datasheet's long sweeps. It holds no state: the output
and both supply currents are smooth functions of the instantaneous voltage at
rf_in, so it runs in any continuous-time simulator that loads OSDI (``make
model`` compiles it with OpenVAF into build/model/glostack_pa.osdi). The model
bench fits its parameters to the transistors at each corner and then
simulates the compiled model against them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Behaviour
   * - rf_in
     - ``r_in`` (50 ohm) to vss
   * - rf_out
     - Source of twice ``y`` behind ``r_out`` (50 ohm), so a matched load sees ``y``
   * - vdd
     - Draws the driver's current, which follows the input swing
   * - vps
     - Draws the power stage's current, which follows the output swing
   * - vss
     - Common return

Equations
---------

With ``x`` the voltage at rf_in, the gain rises from its small-signal value by
``expansion_db`` as the swing passes ``expansion_v``, which is how the
class-AB stage behaves before it compresses::

    onset = x^4 / (x^4 + expansion_v^4)
    z     = 10^(gain_db/20) * (1 + (10^(expansion_db/20) - 1) * onset) * x
    y     = z / (1 + (z/limit_v)^(2*sharpness))^(1/(2*sharpness))

``y`` is a Rapp curve that never exceeds ``limit_v``, and ``sharpness`` sets how
abruptly it reaches it. The rail currents use a smooth magnitude
``|v|c = sqrt(v^2 + c^2) - c`` (c is 1 mV at the input and 10 mV at the output)::

    I(vdd) = iq_vdd + vdd_per_v * |x|c + vdd_per_v2 * x^2
    I(vps) = iq_vps + vps_per_v * |y|c + vps_per_v2 * y^2 + vps_per_v4 * y^4

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Bench figure
     - Meaning
   * - gain_db
     - dB
     - gain_db
     - Transducer gain at zero input between 50 ohm ports
   * - expansion_db
     - dB
     - expansion_db
     - Gain rise of the class-AB expansion
   * - expansion_v
     - V
     - expansion_mv
     - Input peak at which half of the expansion is reached
   * - limit_v
     - V
     - limit_v
     - Output voltage limit on a matched load
   * - sharpness
     -
     - sharpness
     - Rapp exponent
   * - iq_vdd, iq_vps
     - A
     - iq_vdd_ma, iq_vps_ma
     - Rail currents with no drive
   * - vdd_per_v, vdd_per_v2
     - A/V, A/V^2
     - vdd_ma_per_v, vdd_ma_per_v2
     - Rise of the driver's current with the input swing
   * - vps_per_v, vps_per_v2, vps_per_v4
     - A/V, A/V^2, A/V^4
     - vps_ma_per_v, vps_ma_per_v2, vps_ma_per_v4
     - Rise of the stage's current with the output swing

The Python copy of these equations in glostack/model.py is what the fit uses.
A test compiles the source and checks that ngspice's DC sweep of it matches
that copy.

Fit
---

A curve fitted point by point on the instantaneous input puts OP1dB 1.1 to
1.3 dB high, because a power sweep measures the fundamental of a whole cycle.
We therefore fit through the describing function: for each level of the
transistor sweep, the model's curve is driven by A sin(wt), with A the peak
that the 50 ohm source puts on ``r_in``, and its fundamental is taken with
the benches' own DFT (``rf.phasor``). scipy's least_squares matches it to
the transistors' output power in dB from several starts. The supply currents
are fitted the same way, on their cycle means against the transistors' mean
rail currents. A current that follows abs(x) has a cycle mean of only 2/pi of
its peak, which a point-by-point fit would miss.

Two choices need explaining:

* The sweep starts at -20 dBm, where the stage already expands, so it cannot
  tell the gain at zero input apart from an expansion that starts lower. Left
  free, the fit put gain_db 1.5 to 6.7 dB low at tt, depending on the shape of
  the onset. The expansion's midpoint is therefore held at or above 1.5 times
  the input peak of the lowest level, and the fit lands there at most corners.
  gain_db then reads 0.35 to 1.1 dB, at ff_hot and ff_cold, above the
  small-signal gain that the sparam bench measured in the README's results.
* Expansion and the clip's sharpness trade against each other. At ss_cold the
  fit once stopped with both on their bounds (12 dB and a hard clip) at
  nearly the same error as an interior fit at 8.2 dB, so the search starts
  from sixteen points, up to 8 dB of expansion and a sharpness of 20, and
  takes the best.
* The rail currents with no drive are the transistors' own, read at the
  transient's first point (its operating point), and only the rise is
  fitted. The stage's current stays flat in saturation while the model's
  output still squares up. A negative y^2 or y^4 term takes that out, which
  is safe because ``y`` never exceeds ``limit_v`` and the current is checked
  up to there.

A fit that cannot follow the transistors within 0.5 dB rms, that does not
converge, or that gets a short or garbled sweep, fails the bench.

Model bench
-----------

``benches/model.py`` finds the final-test code like every RF bench, runs the
sweep bench's own transistor sweep at that code (-20 to +5 dBm available, 56
cycles a level, two 6-cycle windows that must agree), and fits. It then
writes a plain ngspice deck with the compiled model, the fitted parameters,
the same stepped 50 ohm source and load and the corner's supplies, and reads
it with the same windows.

OP1dB is read with ``rf.compression`` on both, on exactly the sweep's levels.
Its gain reference is the mean gain of -20, -15 and -10 dBm and it is
interpolated between 1 dB steps, so neither figure is the compression point
of a fine sweep. Because model and transistors are read on the same levels
with the same interpolation, op1db_error_db compares like with like. The
model's OP1dB on 0.25 dB steps is in the model sweep page
(``make model-sweep``), where the gain reference sits below the expansion.

psat_error_db and pae_error_pct compare both at the level where the
transistors' output peaks. The model draws its input power from a matched
source, so its PAE there counts the whole available power, while the
transistors' counts the delivered power. One model bench takes about 80 s on
one core, almost all of it the transistor sweep.
