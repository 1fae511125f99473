glostack datasheet
==================

glostack is a 2.4 GHz transmit power amplifier hard macro on SKY130 for the
radio of a wearable health patch. A class-AB common-source driver on vdd
(1.62 to 1.98 V) drives a stack of four 1.8 V nfets on vps (2.7 to 3.3 V)
into 50 ohm. The stack splits the drain swing four ways, so each device stays
within its rating while the optimum load stays near 50 ohm. Gates 2 to 4 take
their DC from a ladder that tracks Vgs and their RF share through series RC
networks, and devices 2 to 4 each sit in a deep n-well tied to their own
drain.

The bias generator sets the bottom device's gate (vb_ps) through a loop that
holds a 1:20 reference device at the filtered DC voltage of s2, the bottom
drain, so the stack's current at a given code moves by about 0.5% at most
over temperature and over either supply (Held-code drift record). The loop never senses the stack's own
current, so the mean current can rise freely under drive. The quiescent
current is set to 6 mA at final test by a successive-approximation
controller (trim_sar), a 5-bit current DAC and a quarter-size replica of the
bottom device, and the host loads the stored code in mission mode.

Every figure below names the run that made it. The power stage (pa_stack) is
simulated from its extracted layout. The other blocks are schematics with
estimated wire loads, which signoff labels "schematic" for the whole run.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Kind
     - Description
   * - rf_in, rf_out
     - RF
     - 50 ohm, AC-coupled on chip
   * - vdd
     - supply
     - 1.62 to 1.98 V: driver, bias, replica, comparator, logic
   * - vps
     - supply
     - 2.7 to 3.3 V: power stage through match_out, and its gate ladder
   * - vss, vss_ps
     - ground
     - vss_ps is the return of the stack, the replica and the bias's
       reference device, tied to vss on chip only through 78 pF, so that the
       stack current can be read alone
   * - en
     - logic in
     - Amplifier on. Low, every bias branch is off and the gate ladder is
       open at both ends (Off state). Hold en low from every reset until the
       stored code is loaded. The rows hold at the stored code, and at the
       reset code 10000 the amplifier is not unconditionally stable at
       ff_cold. Stop the RF drive before en falls, and apply none while en is
       low. The driver's gate then sits at ground while its drain rests at
       vdd, so drive at rf_in takes its gate-drain voltage beyond its rating.
   * - sense_en
     - logic in
     - Replica and comparator on (from trim_sar)
   * - dac4 to dac0
     - logic in
     - Trim code (from trim_sar)
   * - cmp
     - logic out
     - Comparator decision, high when the replica is too weak
   * - itrim
     - analog in
     - Reference current sunk by the tester during trim

The controller trim_sar is a separate logic block with the ports below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - Trim clock, 1 MHz
   * - rst_n
     - in
     - Asynchronous reset, active low: code 10000, done and err low
   * - start
     - in
     - Starts a search, sampled on the rising clock edge
   * - load, code_in[4:0]
     - in
     - Writes code_in to dac when idle
   * - cmp
     - in
     - From the macro's cmp, through a two-flop synchroniser
   * - dac[4:0]
     - out
     - To dac4 to dac0
   * - sense_en
     - out
     - High while a search runs
   * - done, err
     - out
     - Search finished; search ended on code 0 or 31

Operating conditions
--------------------

The rows are judged at five corners of process, supply and temperature.
Slow corners take high resistors and capacitors, fast corners low ones.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 15

   * - Corner
     - Process
     - vdd (V)
     - vps (V)
     - Temperature (C)
   * - tt
     - tt
     - 1.8
     - 3.0
     - 25
   * - ss_hot
     - ss
     - 1.62
     - 2.7
     - 85
   * - ss_cold
     - ss
     - 1.62
     - 2.7
     - -40
   * - ff_cold
     - ff
     - 1.98
     - 3.3
     - -40
   * - ff_hot
     - ff
     - 1.98
     - 3.3
     - 85

Every bench first trims the die at final-test conditions (its own process
and mismatch sample, 25 C, nominal supplies) and then runs at the corner with
that stored code on the dac pins, as a shipped part does.

The available input power at rf_in is at most +5 dBm, the level at which the
stress rows are judged. At +8 dBm the driver's peak passes 2.0 V at ff_cold,
so the model sweep's levels above +5 dBm describe the model alone.

Electrical characteristics
--------------------------

.. include:: characteristics.rst

Output power, gain and efficiency
---------------------------------

The sweep steps the available input power from -20 to +5 dBm in one
transient, 56 cycles a level. Gain is the output power less the available
input power.

.. image:: pout_gain_pae.png
   :alt: Pout, gain and PAE against available input power at every corner

S-parameters
------------

.. image:: sparam.png
   :alt: S21, S11, S22 and Rollett K from 0.1 to 10 GHz at every corner

Harmonics, stress and well junctions
------------------------------------

match_out terminates d4's second harmonic in a series trap near 5 GHz and
reaches 50 ohm through a low-pass L-section. H2 and H3 at full drive are in
the table below. They meet the -25 dBc aimed for at the slow corners but not
at the fast ones, where the stack is driven into a square wave, so the
radio's own filter must take the rest. The stress figures are the largest of Vds,
Vgd and Vgs of any stacked device, and of the driver, at vps 3.3 V and full
drive. A deep n-well junction that is forward biased at full drive would
show as a positive well figure.

The gate networks are sized so that each device carries a quarter of d4's
swing within ±20% at ss_hot. The shares below show how far the fast corners
move from that, where the top device's share falls and device 3's rises,
and the driver's peak at ff_cold, which stays within the 2.0 V row but above
the 1.8 V that the driver's feed was first aimed at.

.. include:: margins.rst

Layout
------

pa_stack measures 251 by 257 um, with the ladder's switches, the head switch's drive, the foot switch's delay and the off-state divider to the right of the ladder. Each stacked device is 240 fingers of 5 um
in five rows, with source and drain collected as combs at opposite ends of
the rows.

.. image:: pa_stack_layout.png
   :alt: pa_stack layout

Off state
---------

With en low the amplifier draws only leakage and its dividers' current. Every
branch of the bias generator is off, vb_ps is pulled to ground first and the
reference, vb_drv and the ladder follow about 60 ns later, so the driver's
rising drain finds the stack already off. The gate ladder opens at both ends,
its vps end first: a pfet at its vps end, whose drive keeps every one of its
devices near vps/2 and leaves the switch off while vdd is absent, and an nfet
at its foot, whose gate follows the enable down through 0.9 Mohm into 1 pF,
so that the foot opens about a microsecond after the head switch is off. An
unswitched 1 Mohm string holds the stack's sources s2 to s4 at quarter steps
of vps, and each gate sits on its own source through 500 kohm. The ladder's
diodes still join the gates, which settle between the taps.

Stop the RF drive before en falls, and apply none while en is low. The
driver's gate then sits at ground while its drain rests at vdd, so drive at
rf_in takes its gate-drain voltage beyond its rating.

The supplies may come up in either order. The off bench ramps vdd before
vps, vps before vdd, and vps alone, with en held low, and reads each rail's
current and the largest static Vds, Vgd and Vgs of every stacked device and
every switch over the last windows of each transient (rows off_vdd, off_vps
and off_stress in the table above). It also takes en low with the supplies
up and no RF, at the die's own final-test code, and reads the peak Vds, Vgd
and Vgs of every stacked device, ladder switch, the foot switch's delay
device and the head switch's drive devices over the next 5 us (row
off_edge_stress). vps draws most of the off current: at
3.3 V about 3.3 uA in the sources' string and 1.6 uA in the taps' string
of the drive, and at ff_hot the devices' leakage adds the rest. When en rises the bias starts as from
power-up (row startup).

Production trim
---------------

The trim sets the four stacked devices' own quiescent current to 6 mA. The
tester reads it on vss_ps, as 20/21 of the reading with the replica off,
because vss_ps also returns the bias's 1:20 reference device. The tester runs
two searches. The first finds a code with the replica against a
fixed itrim. The second repeats the search with itrim scaled by the current
that the first code gave, which cancels every error that scales the
replica's reading against the stack (the replica's threshold mismatch, the
itrim mirror, the comparator's offset and the reference device's share of
vss_ps, up to the spread of its 1:20 ratio).

Conditions
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - vdd
     - 1.8 V
   * - vps
     - 3.0 V
   * - Temperature
     - 25 C
   * - RF
     - None: rf_in terminated in 50 ohm, rf_out into 50 ohm
   * - en
     - High
   * - Trim clock
     - 1 MHz on clk
   * - Reset
     - rst_n low while the supplies ramp, high 1 us after they are up
   * - load
     - Low
   * - Current reading
     - vss_ps, averaged over 2 us

Tester pins
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Pin
     - Use
   * - vdd, vps, vss
     - Supplies at nominal
   * - vss_ps
     - Returned to ground through the current meter
   * - en
     - Driven high
   * - itrim
     - Current sink, 1.511 mA in the first search
   * - clk, rst_n, start, load
     - trim_sar's inputs
   * - done, err, dac[4:0]
     - Read after each search

The trim aims the four stacked devices' own current at 6 mA. The first
itrim is 6 mA over the replica ratio of 4, plus half an LSB: 6 mA / 4 x
1.0075 = 1.511 mA. The tester reads vss_ps, which also returns the bias's
1:20 reference device (about 0.3 mA), so it takes the stack's current as
20/21 of its reading. In the trim bench's 101 dies of the run of .ci/run on a clean clone of
commit 0bb838d that estimate stayed within 0.38% of the stack's own current. The itrim pin feeds the replica's drain
(rep_d) through a long-channel pfet mirror from vdd, so rep_d never rises
above vdd. The pin voltage under the sink was last read (0.59 to 0.64 V for
1.39 to 1.46 mA) from reruns of three final-test trim decks of the run of
.ci/run on a clean clone of commit fff5517 (2026-12-22) with v(itrim)
written, before the first itrim rose to 1.511 mA, and was not read again. The testbench's sink keeps its full current down to 0.2 V at the
pin. When sense_en falls at done the pin is open, so the sink must tolerate
an open pin until it is released (0.5 us later in the testbench).

Steps
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Step
     - Action
   * - 1
     - Hold rst_n low, ramp vdd and vps to nominal, assert en. Release rst_n.
   * - 2
     - Wait 10 us for the bias to start (the start-up row's limit).
   * - 3
     - Sink itrim1 = 1.511 mA. Hold start high for one clock.
   * - 4
     - done rises 20 clocks after the edge that sampled start. trim_sar
       holds sense_en high meanwhile and decides one bit every four clocks,
       MSB first, keeping a bit while cmp says that the replica is too weak.
   * - 5
     - Release itrim within 0.5 us of done. Read done and err, and read the
       vss_ps current I1 between 3 and 5 us after done.
   * - 6
     - Sink itrim2 = itrim1 x 6 mA / (20/21 x I1) and pulse start again.
   * - 7
     - After done, release itrim, read done and err, and read the vss_ps
       current I2 between 3 and 5 us after done.
   * - 8
     - Accept the part when both searches raised done, neither raised err,
       and 20/21 of I2 lies within 6 mA ±3.5% (I2 from 6.08 to 6.52 mA).
       Store the code of
       the second search (dac[4:0]). Reject it otherwise.

err rises when a search ends on code 0 or 31. Such a result is never
stored, because a missing reference, a stuck comparator or a die outside the
DAC's span ends there too. A die whose first search raised err is rejected,
because the second search cannot correct from a rail code. With itrim open,
a search ends with err high (row trim_open_err).

Mission mode
~~~~~~~~~~~~

At power-up the host holds rst_n low, which sets the DAC to code 10000, then
releases it with the trim clock running. It sets code_in to the stored code
and holds load high for one rising clock edge while start is low. trim_sar
then drives the code onto dac4 to dac0 and clears done and err. sense_en
stays low, so the replica and comparator draw no current. Note that start
takes priority over load, and that every reset returns the DAC to code 10000,
so the host must load the code again after any reset. Hold en low from every
reset until the stored code is loaded. The rows hold at the stored code, and
at the reset code 10000 the amplifier is not unconditionally stable at
ff_cold.

Worked example
~~~~~~~~~~~~~~

.. include:: trim_example.rst

Behavioural model
-----------------

The Verilog-A model is memoryless: a smooth AM-AM curve on the
instantaneous input, and supply currents that follow the input's magnitude.
It is fitted through its describing function, so that the fundamental of the
curve driven by a sine (taken with the benches' own DFT) matches the
transistors' output power, and the cycle mean of its supply currents matches
their DC currents. It is compiled with OpenVAF (``make model``) into a
library that ngspice loads. The tables below list its ports and
parameters, and the fitted values and stated error of each corner.

.. include:: model_fit.rst

The sweeps too long for CI use the model. With each corner's fitted
parameters it is swept from -25 to +8 dBm of available power in 0.25 dB
steps (``make model-sweep``). The page Model power sweep gives the run, the
fitted values and every step, and the curves are below. Its OP1dB takes the
gain reference below the expansion, near -25 dBm, so it reads 0.3 to 0.5 dB
above the figure on the sweep's own levels.

.. image:: model_sweep.png
   :alt: Pout, gain and PAE of the fitted model at every corner, 0.25 dB steps

Open rows and planted faults
----------------------------

.. include:: open_items.rst
