Design review
=============

The architecture was reviewed before any circuit existed, by working concrete
cases through it at the worst corner. Each finding below was fixed in the
architecture or in the first-cut circuits, and none eases a requirement of the
specification. The last column names the bench and row of ``signoff/dial.toml``
that covers the case, or the run that showed it. Rows marked *pending* stand in
``signoff/pending`` with their reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - ss_cold at 1.62 V: pfet_01v8 has a threshold near 1.05 V, so a long
       pair of 140 um2 needs a source-gate voltage above 1.08 V at 20 uA and
       the tail falls into triode.
     - high
     - Short, wide pairs (w 400 um, l 0.35 um, in two units) in weak to
       moderate inversion on a 20 uA lvt tail. Active pair at 0.875 V,
       steering switch 5.8 mV, tail 0.29 V at ss_cold.
     - ``headroom`` rows pair_vsg, steering_drop, tail_headroom at every
       corner.
   * - DR2
     - ss_cold: a pfet_01v8 follower and bias diode leave the follower's
       source and the NMOS cascode in triode, and a stacked-diode cascode
       puts the ibias pin above vdd.
     - high
     - Follower and every bias PMOS on pfet_01v8_lvt, resistor-biased
       low-voltage cascode in dial_bias. The ibias pin sits 0.64 V below vdd
       at ss_cold.
     - ``headroom`` rows ibias_pin_margin and follower_source_headroom,
       ``psrr`` rows at every corner.
   * - DR3
     - ss_hot and ff_hot: the idle pair's drains sit on the first-stage nodes
       above its source and well, so it conducts into vref with forward body
       bias.
     - high
     - First-stage nodes held low. The budget of 0.7 V was not enough for
       800 um of idle pair (77 nA at 0.66 V), so the mirror load was widened
       and the nodes now sit at 0.58 V (12 nA at ss_hot).
     - ``headroom`` rows first_stage_nodes and idle_pair_leakage at every
       corner, zero and full scale.
   * - DR4
     - ss_hot at full scale: rf is 1.19 times nominal, so vota falls to
       0.085 to 0.1 V and a second stage sized for room temperature leaves
       saturation.
     - medium
     - Second stage in weak inversion (w 200 um, l 0.5 um), nulling resistor
       7.5 kohm, above 1.5/gm2. Loop, bandwidth and psrr benches run at zero
       and full scale.
     - ``headroom`` row vota_floor, ``loop``, ``bandwidth`` and ``psrr`` at
       both input levels.
   * - DR5
     - Low-range ripple reaches out with a gain near 1 at the fast corners,
       and the handover glitch alone approaches the budget at long td.
     - medium
     - td at most 10 ns, c_filt 4.7 pF, ff_cold among the corners.
     - ``ripple`` row ripple_low with 20 samples at all five corners.
   * - DR6
     - Low range at ff_hot: the feedback pole and zero (68 and 133 kHz) and a
       right-half-plane Miller zero cost margin.
     - medium
     - Nulling resistor above 1.5/gm2 at the lowest gm2, margin checked on
       each range.
     - ``loop`` rows phase_margin_high and phase_margin_low at every corner,
       with the crossover printed.
   * - DR7
     - A clk runt or a clock stopped mid-pulse closes a steering switch while
       its own reset is still on, dumping the tail into vref.
     - medium
     - Interlocked decode in dial_clkdrv. Both static clock levels give one
       state.
     - ``clkdrv`` rows reset_steering_overlap, precharge_overlap, tail_open
       and phase_delay, with runts of 0.5, 1, 2 and 2.9 td and a stopped
       clock.
   * - DR8
     - 3 uA on the low range, then a change to high: the loop overloads, inn
       clamps above vdd and recovery takes about 100 us, so a main bench that
       changed range this way would read recovery instead of gain.
     - medium
     - The main bench changes range from high to low. The overload and its
       recovery are stated in the datasheet.
     - ``overload`` row overload_recovery at ss_hot and ff_hot, printing the
       peak of inn and of the idle pair's gate-to-well voltage.
   * - DR9
     - Noise: the filter and buffer add more than the architecture first allowed.
     - medium
     - Filter and buffer budget of 10 pA, wide lvt follower, long bias
       devices.
     - ``noise`` row noise_high at every corner. The per-device breakdown is
       kept in the design notes.
   * - DR10
     - Run time: the main bench and the mismatch transients fit the CI time
       only below about 2 CPU-seconds per simulated clock period.
     - medium
     - The main bench settles 5.3 time constants. The CPU time per period is
       kept in the design notes.
     - The CI log's wall time and the design notes.
   * - DR11
     - vref sinks the idle well's charge on average. A reference that can
       only source current would drift.
     - low
     - Stated in the port table of the datasheet.
     - ``supply`` prints iref_sink_ua.
   * - SR1
     - Handover: at step 1 the incoming pair's source and well sit at vref
       and the active pair's near 1.3 V. Joined through the steering
       switches they share charge near 0.9 V, both pairs turn off, and the
       tail needs tens of ns to recharge them, longer than td.
     - high
     - A replica of the active source (one pair unit at the pair's current
       density, gate on vref, on a 10 pF reservoir) precharges the incoming
       pair between steps 0 and 1, and the outgoing pair between steps 2
       and 3. dial_clkdrv drives two more phases, pre_a_n and pre_b_n.
     - ``handover`` row handover_dead_time at every corner. A run at tt with
       the precharge switches removed gave 160 ns of dead time in 4 us (about
       20 ns at each handover) and a 361 mV dip of the pair sources. With the
       precharge the dead time is zero and the dip 52 mV.
