DIAL datasheet
==============

DIAL is a current-input transimpedance channel on SKY130 for the monitor input
of a processor's power manager. A sensor current of up to 300 nA (1 Mohm range,
10 kHz) or 3 uA (100 kohm range, 100 kHz) enters a summing node that a two-stage
Miller OTA holds at the 0.45 V reference. The feedback resistor of the selected
range turns the current into a voltage below the reference, a first-order RC
filter removes what remains of the input stage's switching, and a PMOS source
follower drives the output. The output falls as the input current rises.

The OTA's input stage holds two identical PMOS pairs on one tail. A clock driver
steers the tail to one pair at a time at 1 MHz, make-before-break, while the
idle pair's common source and n-well rest at the reference. Each pair is cycled
between conduction and rest without a switch on the input, which is the
switched-bias technique of J. Koh, "Low-Frequency-Noise Reduction Technique for
Linear Analog CMOS IC's", section 3.2.

.. code-block:: text

                    +-------------------- dial_feedback --------------------+
                    | cf from inn to vota, shared by both ranges            |
                    | rf_high from inn to fh, rf_low from inn to fl         |
                    | force gates fh, fl to vota                            |
                    | sense gates fh, fl to vsense                          |
                    +-------------------------------------------------------+
                        ^ inn                   ^ vota          | vsense
     iin ---------------+                       |               v
                     +--------------------------+--+     +---------------+
     vref ---- inp ->| dial_ota                    |     | dial_filter   |---> out
                     | dial_inpair, mirror load,   |     | r_filt c_filt |
                     | second stage, miller cap    |     | pmos follower |
                     +-----------------------------+     +---------------+
                        ^ six phases       ^ pbias               ^ pbias
     clk --> dial_clkdrv                   |                     |
     ibias --> dial_bias ------------------+---------------------+
     rng --> range decoder inside dial_feedback
     trim0..trim5 --> dial_trim in dial_ota: phase-steered current from dp or dn
     pd --> dial_bias, buffered to every block: bias, tail, phases and follower off
     dial_clamp: inn to vref, closed while vota sits near vss (overload) and in power-down

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - 0 V and substrate
   * - iin
     - input
     - sensor current into the summing node, full scale 300 nA (high range) or 3 uA (low range)
   * - vref
     - input
     - 0.45 V reference: the OTA's non-inverting input, the idle pair's rest level and the sensor's return
   * - ibias
     - input
     - 10 uA bias current, sunk by the bias block
   * - clk
     - input
     - 1 MHz rail-to-rail clock, 50% duty
   * - rng
     - input
     - range select, high for 1 Mohm, low for 100 kohm
   * - pd
     - input
     - power-down, high turns the channel off (a static logic level)
   * - trim0 to trim4
     - input
     - magnitude of the offset-difference trim code, trim0 the least significant bit (static logic levels)
   * - trim5
     - input
     - sign of the trim code, high for a negative code (a static logic level)
   * - out
     - output
     - buffered output, 0.97 V at zero input at tt, falling with the input current, held at vss in power-down

Pin requirements
----------------

Every figure of the whole channel in this datasheet was simulated with these
sources and loads: vref through 100 ohm, clk through 200 ohm with 5 ns edges,
rng, pd and each trim pin through 10 kohm, the trim code at 0 unless a row says
otherwise, ibias from a current source with 10 Mohm in parallel, the
sensor as a current source with 10 pF and 10 Mohm from iin to vref, and 2 pF on
out. The ibias source is fed from vdd, so the supply current figures include
its 10 uA.

A few benches judge a block alone or the loop opened, and they drive it with
ideal sources in place of these pins and of the blocks around it:

.. list-table::
   :header-rows: 1

   * - Bench
     - Rows
     - Ideal drive
   * - ``feedback``
     - rf_high, rf_low, range_change_open
     - inn held at 0.45 V and vota at 0.15 V by ideal sources, rng through
       10 kohm
   * - ``clamp``
     - clamp_leakage
     - inn forced 4 mV either side of an ideal vref, vota held at 0.085 V
   * - ``inpair_offset``
     - pair_offset_difference
     - dp and dn held at 0.6 V, inp, inn, vref and the six phases on ideal
       sources, pbias from an lvt diode fed with an ideal 2.5 uA
   * - ``clkdrv``
     - reset_steering_overlap, precharge_overlap, tail_open, phase_delay
       and their mismatch rows
     - the driver alone on its own supply source, clk through 200 ohm, the
       switch gates of dial_inpair as its loads with their other terminals on
       ideal sources
   * - ``loop``
     - phase_margin_high, phase_margin_low
     - the loop opened at vota by an ideal voltage and current injection

vref
   The reference must sink the charge of the idle pair's well. With the clock
   running, the channel's own average current into vref is 1.60 uA at tt, at
   zero input and at 3 uA on the low range alike (``datasheet_ripple`` of
   ``make datasheet`` on commit 2128324). With the clock stopped the pin
   carries 0.163 nA at tt (``model`` bench, static phases, same run). Nearly
   all of that is the fixture's 10 Mohm sensor resistor across the loop's
   systematic input offset, because the loop holds iin 1.57 mV above vref at
   tt, which drives 0.157 nA through it. The channel's own share is the idle
   pair's leakage through its reset switch, 0.007 nA at tt (row
   idle_pair_leakage). The sensor's own current returns through vref on top of
   this. The reference source must hold vref within the 100 ohm of the
   fixture, and a 20 pF MIM capacitor inside the block decouples it beside the
   input stage.

ibias
   The pin sits at least 0.4 V below vdd at every corner (0.54 V at ss_cold,
   row ibias_pin_margin of the table below), so a PMOS current source can feed
   it.

clk
   A rail-to-rail clock of 1 MHz and 50% duty. The first inverter is the
   smallest of the driver, so slow edges cost little crowbar current. The
   interlock of the clock driver keeps each reset, steering and precharge
   switch off until the other two are sensed off, whatever the clock does. A
   runt of any width from 3 to 11.95 ns gave no overlap on the clock driver's
   schematic (``make runts``, 0 of 1080 cases at ss_hot_lowrc, ss_cold and
   ff_cold). The sweep was not run on the drawn driver. A clock that stops
   leaves the channel in one static phase, where it works as an ordinary
   amplifier without the switched pair's noise reduction.

rng
   A static logic level. Changes are make-before-break (see below).

out
   The follower drives 2 pF. It sources no more than the 20 uA of its current
   source, so a resistive load to vss must draw much less.

Electrical characteristics
--------------------------

The first table holds every row of the specification and of the project's own
margins, and the second the figures of the same runs that no row judges. Min
and Max are the least and the greatest value over the corners and mismatch
samples where the row runs, each with the corner (and sample) that gave it.
Typ is the value at tt, or the mean of the tt samples for a row with samples.
The corners are tt at 1.8 V and 27 C, ss at 1.62 V and 0 or 105 C with high
passives, and ff at 1.98 V and 0 or 105 C with low passives. "Source" says
where a figure comes from: the channel with every leaf from its Magic
extraction, a drawn leaf's extracted layout alone, or the model.

The supply current rows include the 10 uA that the fixture's bias source draws
from vdd into the ibias pin. The transimpedance is the change of out from zero
to full scale over the input current in the ``main`` bench, with the clock
running, and the output levels are that bench's averages of out over two clock
periods. The input offset is v(iin) less v(vref) at zero input on the high
range, in each static phase, from the 30 mismatch samples of the ``ratio``
bench at each corner. Its mean over a corner's samples is the systematic
offset, and its spread is the standard deviation of the phase that spreads
more. Without mismatch the loop holds iin 1.57 mV above vref at tt in either
phase and range (the offsets that the ``model`` bench's whole-channel deck
prints in the run that made the tables below). Over the samples at tt the mean
is 1.57 mV and the standard deviation 1.13 mV in the same run.
Transimpedance and ratio are always taken against the zero-input output of the
same run, so the offset does not enter them. The
noise figures are estimates from .noise in each static phase, weighted by the
duty cycle, because ngspice has no periodic noise analysis and its devices are
silent in transient.

The tables are generated by ``doc/characteristics.py`` (``make
characteristics``) from the ``.ci/run`` on a clean clone of commit 44e8355, in
which signoff/dial.toml and the configuration of every drawn leaf ended with
SIGNOFF PASS. The README gives the same run's worst figures.

.. include:: characteristics.rst

Checks not run
--------------

These checks were not run, and no figure of this datasheet covers them:

- antenna rules, which the DRC of each drawn leaf in ``signoff run
  signoff/CELL.toml`` leaves aside,
- metal density, for which no rule was checked on any drawn leaf,
- the clock driver's runt sweep (``make runts``) on the drawn driver, which
  was last run on its schematic,
- a periodic noise analysis of the clocked channel, which ngspice lacks,
- a settling time after power-up on its own (see Power-up).

Model
-----

model/dial_model.py is a small-signal and noise model of the channel whose
parameters come from simulations of each block alone at the same corner (the
``model`` bench, ``model/bench.py``): rf, the force switch and cf of each range
from dial_feedback, the OTA's loaded gain, supply and bias transfers, input
admittance and input-referred noise in each static phase from dial_ota, the
filter and follower from dial_filter, pbias, its noise and its supply transfer
from dial_bias, and the sensor from the bench fixture. Every drawn leaf enters
these simulations from its extraction. The model never reads a result of the whole channel. The same bench
then simulates the whole channel and prints both sets of figures side by side.

.. list-table:: The model bench at each corner, .ci/run on a clean clone of commit 75bbec3 (typed from the command.log of each corner)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Input noise, 1 Hz to 10 kHz, channel .noise (pA)
     - 16.54
     - 15.14
     - 16.66
     - 17.37
     - 18.98
   * - Input noise, model (pA)
     - 16.42
     - 14.97
     - 16.46
     - 17.29
     - 18.87
   * - Agreement (dB)
     - 0.064
     - 0.093
     - 0.109
     - 0.039
     - 0.048
   * - Switched estimate, cycling factor 1 (pA)
     - 16.00
     - 14.58
     - 16.16
     - 16.78
     - 18.48
   * - Transimpedance at 100 Hz, high range, model / channel (kohm)
     - 988.4 / 988.3
     - 1092.7 / 1092.5
     - 1159.2 / 1159.3
     - 845.5 / 845.4
     - 896.6 / 896.5
   * - Transimpedance at 100 Hz, low range, model / channel (kohm)
     - 98.83 / 98.88
     - 109.26 / 109.31
     - 115.94 / 115.98
     - 84.54 / 84.59
     - 89.66 / 89.70
   * - Bandwidth, high range, model / channel (kHz)
     - 13.40 / 13.40
     - 10.82 / 10.82
     - 10.20 / 10.20
     - 17.70 / 17.71
     - 16.68 / 16.68
   * - Bandwidth, low range, model / channel (kHz)
     - 121.1 / 120.9
     - 96.8 / 96.2
     - 91.5 / 91.0
     - 161.4 / 161.4
     - 152.8 / 152.8
   * - Supply rejection at 100 kHz, high range, model / channel (dB)
     - 44.2 / 44.7
     - 43.1 / 43.5
     - 43.3 / 43.4
     - 45.2 / 46.1
     - 45.0 / 45.6
   * - Supply rejection at 100 kHz, low range, model / channel (dB)
     - 45.1 / 45.7
     - 43.8 / 44.5
     - 44.0 / 44.4
     - 46.1 / 46.7
     - 46.1 / 46.6
   * - Pair offset difference, model / channel (mV)
     - 0.000 / 0.000
     - 0.000 / 0.000
     - 0.000 / 0.000
     - 0.000 / 0.000
     - 0.000 / 0.000
   * - rf, high and low range (kohm)
     - 1000.2 and 100.00
     - 1106.5 and 110.63
     - 1172.8 and 117.28
     - 855.5 and 85.53
     - 906.8 and 90.67
   * - cf (pF)
     - 11.97
     - 13.37
     - 13.37
     - 10.63
     - 10.63
   * - Capacitance at inn besides the sensor (pF)
     - 0.89
     - 0.93
     - 0.88
     - 0.89
     - 0.86
   * - Steering switch on-resistance (ohm)
     - 346
     - 334
     - 547
     - 277
     - 459

The switched estimate adds three terms of the switched pair to the static
model. The pairs' noise is gated by their phase functions, whose Fourier series
folds the noise at the odd harmonics of the clock to baseband (section 3.2.2
and Appendix A.1 of the thesis). The pairs' own 1/f noise is multiplied by a
trap-cycling factor (section 3.2.2, equation 3.14), and the white plateau rises
by the steering switch's thermal density (section 5.1.3). The cycling factor
is 1. It rests on no measurement of this process: the thesis measured about
5 dB less 1/f noise at 1 to 10 Hz for its switched amplifier as a whole and
about 8 dB for its input devices (section 5.1.2), on another process and with
gate switches, and that has not been reproduced here. With a factor of 1 the
estimate takes only the 3 dB that the gating itself gives to the pairs' 1/f
noise, which is a small share of the total, because the thermal noise of rf
sets most of it.

Operating modes
---------------

Range select
   rng high selects rf_high (1 Mohm), rng low selects rf_low (100 kohm). Both
   ranges share cf, so the bandwidth scales with rf. The output is sensed at
   the node between rf and its force switch, so the switch's resistance stays
   out of the gain.

Range change
   The range decoder closes the new branch before it opens the old one, and a
   100 kohm and 0.5 pF delay holds the old branch for about 35 ns at tt. The
   loop is never open during a change (row range_change_open). A change from
   high to low can be made at any input. A change from low to high must be
   made with the input inside the high range's full scale, because a larger
   current overloads the high range.

Offset-difference trim
   The two input pairs differ in offset by a few millivolts, which reaches out
   on the low range as a square wave at the clock rate (0.29 to 0.54 mV pp for
   each mV over the corners, worst at ff_cold). The trim cancels it with a
   current that dial_trim sinks from one side of the first stage while pair a
   conducts and from the other side while pair b conducts. One code moves the
   offset difference by about 0.19 mV, and 31 codes of either sign cover about
   6 mV. Every row of the specification holds untrimmed, at code 0.

   The code is found once a part at test, at 27 C and 1.8 V, and then held by
   the power manager over supply and temperature:

   1. With the code at 0, zero input and the low range selected, stop clk low
      and read out, then stop clk high and read out. The difference is D0.
   2. Set code +31 (trim0 to trim4 high, trim5 low) and repeat. The difference
      is D31.
   3. The code is -31 D0 / (D31 - D0), rounded to the nearest integer and
      clipped to -31 to +31. A negative code sets trim5 and its magnitude on
      trim0 to trim4.

   The follower's gain from the OTA output to out enters D0 and D31 alike, so
   the code does not depend on it. The benches make the same search on the
   transistors: ``trim`` reads the offset difference of dial_ota and
   ``trim_ripple`` the summing node's offset in the whole channel, in each
   static phase.

   .. list-table:: The trim in ``signoff run signoff/dial.toml`` of the ``.ci/run`` on a clean clone of commit 44e8355
      :header-rows: 1

      * - Figure
        - Conditions
        - Min
        - Max
      * - one code's step of the offset difference
        - dial_ota with the bias, codes 0 and 31, each corner
        - 0.192 mV (ss_hot)
        - 0.199 mV (ss_cold)
      * - offset difference with the found code
        - dial_ota with the bias, code found at 27 C and 1.8 V, 30 samples at each corner
        - -0.173 mV (ss_cold)
        - 0.240 mV (ss_cold)
      * - offset difference at code 0
        - the same runs at 27 C and 1.8 V
        - -3.24 mV
        - 2.35 mV
      * - low-range ripple with the found code
        - the channel, zero and full-scale input, 10 samples at tt and ff_cold
        - 0.441 mV pp
        - 0.596 mV pp (ff_cold)
      * - low-range ripple at code 0
        - the channel, zero and full-scale input, 20 samples at each corner
        - 0.311 mV pp
        - 1.467 mV pp (ff_cold)
      * - one code's current
        - dial_trim alone (``signoff run signoff/dial_trim.toml``), each corner
        - 16.0 nA (ss_cold)
        - 18.9 nA (ff_hot)

Overload and its recovery
   Above full scale the loop saturates and vota falls toward vss. dial_clamp
   then closes a diode from inn to vref, which holds the summing node within a
   few hundred millivolts of the reference. After 3 uA on the low range, a
   change to high and a step to 300 nA, the output returns within 1% of full
   scale within 92.2 us at ss_cold with the clock running (row
   overload_recovery, at most 100 us at ss_cold, ss_hot and ff_hot). In
   normal operation the clamp's switch is open, its leakage into inn is at
   most 0.73 pA (row clamp_leakage) and it draws at most 0.0007 nA from vref
   (row clamp_vref_current of the drawn clamp).

Power-down
   pd high turns the channel off for the power manager's sleep states, and pd
   low returns it to normal operation, where every row holds. dial_bias
   buffers pd for the other blocks, takes the ibias pin to vss, holds the NMOS
   mirror gates at vss and pulls pbias to vdd, so every PMOS current source is
   off. The clock driver gates clk with pd, so the input stage rests as with a
   clock stopped low (pair a steered, pair b at vref), and entering or leaving
   power-down is a clock edge for the interlock. An lvt current source with
   its gate at vdd still leaks tens of nA a unit at ff_hot, so the second
   stage's load and the follower's source each have a switch on the drain
   side that opens in power-down. The range decoder stays powered and holds
   the range.

   .. list-table:: Pin states in power-down
      :header-rows: 1

      * - Pin
        - State
      * - out
        - held at vss by an NMOS switch
      * - ibias
        - held at vss; a bias current that stays on flows to vss there without passing a mirror (10.16 to 10.20 uA over the corners, the bias source's 10 uA and its 10 Mohm)
      * - vref
        - takes the sensor's current back through rf, the force switch and a switch from vota to vref; the channel's own current is at most 2.3 nA (ff_hot, row pd_vref_current, at most 100 nA)
      * - iin
        - inn rests above vref by the sensor current times rf, and the clamp is closed so that a current beyond the range cannot lift it toward vdd (42 to 100 mV at 30% of full scale)
      * - clk, rng
        - may run or stay static; the range is held

   The channel's own vdd current in power-down, with the clock running and the
   bias source on a supply of its own, is 1.08 nA at tt and at most 499 nA at ff_hot (rows pd_supply_current, at most 100 nA at tt, and pd_supply_current_corners, at most 1 uA). After pd falls the output
   comes within 1% of full scale of its final value within 55.6 us on the high range and 9.7 us on the low range, both at ss_cold (row
   wake_up, 30% of full scale on each range, clock running). The high range
   takes longest, because the loop settles as from a step of its input once
   pbias and the replica's reservoir are up. The power manager should turn its
   bias current off with the channel. Power-down may be entered during an
   overload and with the clock stopped at either level, and the channel
   returns to normal operation (design notes, Power-down).

Power-up
   The main bench ramps vdd from 0 to its full value in 5 us with the clock
   running and reads its first output level 64 us after the ramp. The bias
   needs no start-up circuit, because ibias is fed from outside. A settling
   time after power-up is not measured separately.

Typical curves
--------------

The plots below are made by ``make datasheet`` (``sweeps/datasheet.toml`` and
the ``model`` bench, through ``signoff sim`` at tt, drawn by ``doc/plots.py``),
on commit 2128324, with dial_inpair, dial_stage2, dial_feedback, dial_filter
and dial_bias extracted and the other leaves from their schematics, before the
trim was added and the clamp and the clock driver were drawn. The
noise, transimpedance and supply rejection curves come from the whole-channel
deck of the ``model`` bench, the ripple from ``datasheet_ripple``. Each
plot names its run in its footnote.

.. figure:: noise.png

   Input noise current density, high range. Both static phases from the whole
   channel's .noise, and the model's switched estimate with a cycling factor
   of 1. The legend gives each curve's integral from 1 Hz to 10 kHz, and the
   plot gives the duty-weighted figure against the 50 pA of row noise_high.
   The row limits the integral only and implies no limit on the density.

.. figure:: transimpedance.png

   Transimpedance against frequency, both ranges and both static phases.

.. figure:: psrr.png

   Supply rejection against frequency, both ranges and both static phases.

.. figure:: ripple.png

   The clocked output on the low range at zero input and at 3 uA, about its
   mean over the last three clock periods.

Layout
------

Every leaf is drawn, each by its own script ``layout/CELL.tcl`` in Magic with
the PDK's device generators, and each is DRC clean and matches its schematic
in LVS (``signoff run signoff/CELL.toml``). The channel's rows are simulated
with all eight extracted (capacitance only).

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Matching and placement
   * - dial_inpair
     - 14,534 um2
     - each pair device two units of 8 fingers of w 25 um and l 0.3 um, the
       eight units in a two-row common centroid with dummies at the row ends,
       one orientation, each pair's n-well one net joined in metal, the tail and
       steering switches on the axis
   * - dial_stage2
     - 24,604 um2
     - mirror load interdigitated A B B A with a dummy at each end, the second
       stage and its load in unit rows, Cc in four MIM units of 61 um with the
       nulling resistor beside them
   * - dial_feedback
     - 18,526 um2
     - the 22 rf units in one array of 24 with a dummy at each end and the two
       rf_low units at its centre, cf beside, the force and sense gates over the
       branch nodes
   * - dial_filter
     - 16,327 um2
     - the follower in one n-well on out, the source units in one row in two
       rings, c_filt beside, the power-down switch and pull-down
   * - dial_bias
     - 15,622 um2
     - the mirror units A B B A with the cascodes beside them, the cascode
       resistor, the pbias decoupling and the power-down switches
   * - dial_trim
     - 4,354 um2
     - the four diode units and the 31 sink units in one row, every bit
       mirrored about the single trim0 unit at the centre, a dummy at each
       end, the enables and steering switches together at the row's end
   * - dial_clamp
     - 3,679 um2
     - the switch and the four diode units in a p-well on vref inside a deep
       n-well on vdd with a p-tap ring, the reference, sense and driver NMOS
       in the substrate
   * - dial_clkdrv
     - 15,303 um2
     - the input gates, delay stages with their resistors and capacitors and
       the taps in one row, pair b's decode and its mirror image for pair a in
       a second row, the tap outputs fed from the pairs' axis

The kit's mismatch models depend on W·L alone, so no figure of this datasheet
sees a centroid, an interdigitation or a dummy. Each image is made by ``make
layout-image``, with a scale bar under the cell.

.. figure:: dial_inpair.png

   dial_inpair

.. figure:: dial_stage2.png

   dial_stage2

.. figure:: dial_feedback.png

   dial_feedback

.. figure:: dial_filter.png

   dial_filter

.. figure:: dial_bias.png

   dial_bias

.. figure:: dial_trim.png

   dial_trim

.. figure:: dial_clamp.png

   dial_clamp

.. figure:: dial_clkdrv.png

   dial_clkdrv
