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
     - Short, wide pairs (w 400 um in two units, l 0.35 um at first and l
       0.3 um since the crossings run) in weak to moderate inversion on a 20 uA
       lvt tail. The first cut gave the active pair 0.875 V, the steering
       switch 5.8 mV and the tail 0.29 V at ss_cold. The crossings run then
       found 0.904 V at sf, 0 C, 1.62 V, and the shorter pairs read 0.877 V
       there (design notes, pair source-gate voltage). In the ``.ci/run`` on a
       clean clone of commit 75bbec3 the active pair needs at most 0.847 V and
       the tail keeps at least 0.317 V (both ss_cold), and the steering drop is
       at most 11.3 mV (ss_hot).
     - ``headroom`` rows pair_vsg, steering_drop, tail_headroom at every
       corner.
   * - DR2
     - ss_cold: a pfet_01v8 follower and bias diode leave the follower's
       source and the NMOS cascode in triode, and a stacked-diode cascode
       puts the ibias pin above vdd.
     - high
     - Follower and every bias PMOS on pfet_01v8_lvt, resistor-biased
       low-voltage cascode in dial_bias. The ibias pin sat 0.64 V below vdd at
       ss_cold in the first cut, and 0.539 V below it in the ``.ci/run`` on a
       clean clone of commit 75bbec3, with the longer bias mirror and its
       35 kohm cascode resistor (R5).
     - ``headroom`` rows ibias_pin_margin and follower_source_headroom,
       ``psrr`` rows at every corner.
   * - DR3
     - ss_hot and ff_hot: the idle pair's drains sit on the first-stage nodes
       above its source and well, so it conducts into vref with forward body
       bias.
     - high
     - First-stage nodes held low. The budget of 0.7 V was not enough for
       800 um of idle pair (77 nA at 0.66 V), so the mirror load was widened,
       which put the nodes at 0.58 V with 12 nA at ss_hot in the first cut.
       With the lvt mirror load of R2 the higher node is at most 0.598 V
       (ss_cold) and the leakage at most 0.138 nA (ss_hot) in the ``.ci/run``
       on a clean clone of commit 75bbec3.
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
     - Noise: the filter and buffer add more than the architecture first
       allowed.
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
       precharge the same run gave no dead time and a dip of 52 mV, and the
       ``.ci/run`` on a clean clone of commit 75bbec3 gives 0 ns at every
       corner.

Review of the first cut
-----------------------

The landed first cut was run at the five corners and at the crossings of
supply, temperature, process and passives that they do not reach. The cases
below did not hold, and each was fixed in the circuit. The runs named are
``signoff sim`` runs of the bench at that corner (the crossing corners are in
``sweeps/crossings.toml``) and the whole ``signoff run signoff/dial.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - overload_recovery 115.4 us at ss_hot against 100 us, with inn near
       1.29 V during the overload.
     - medium
     - dial_clamp: a 400 um lvt diode from inn to vref behind a switch that
       closes only when vota falls below about 40 mV. The diode and the switch
       sit in one p-well on vref inside a deep n-well, and the reference,
       sense and driver NMOS in the substrate on vss. The clamp recovered in
       79.4 us at ss_hot and 48.9 us at ff_hot in its design runs (design
       notes, overload clamp), and in 79.3 us at ss_hot in the ``.ci/run`` on
       a clean clone of commit 75bbec3.
     - ``overload`` row overload_recovery at ss_hot and ff_hot, ``clamp`` row
       clamp_leakage at every corner.
   * - R2
     - fs at 105 C: the idle pair leaked 25.0 nA (1.98 V) and 22.2 nA (1.62 V)
       into vref against 20 nA, with dn at 0.60 V.
     - medium
     - OTA mirror load on nfet_01v8_lvt of the same size, which gave dn
       0.486 V and 4.7 nA there, and 1.45 nA in the crossings run after the
       pair and interlock repairs. The drawn pair units share their drains
       (29 um2 of drain junction a unit against 58 um2).
     - ``headroom`` row idle_pair_leakage at every corner, and at fs_hot_1v98
       and fs_hot_1v62 in the crossings run.
   * - R3
     - ff with high passives at 105 C: vota at full scale 0.0848 V (high
       range) and 0.0837 V (low range) against 0.085 V, and only the high
       range was checked.
     - low
     - ``headroom`` runs both ranges at zero and full scale and prints the
       second stage's vota less its vdsat. The lvt mirror load gave 0.0879
       and 0.0865 V there by moving the OTA's systematic offset, which is not
       margin of the second stage (design notes). The crossings run after the
       pair and interlock repairs read 0.0867 V there.
     - ``headroom`` rows vota_floor and second_stage_saturation, both ranges,
       every corner and the crossings run.
   * - R4
     - psrr_high 33.8 dB at ss_cold, set by the follower source's output
       conductance against the follower's gm.
     - medium
     - Follower source units of w 80 um and l 4 um. 43.4 dB (high range) and
       44.4 dB (low range) at the worst corner, ss_hot, in the ``.ci/run`` on a
       clean clone of commit 75bbec3.
     - ``psrr`` rows psrr_high and psrr_low, and the project's psrr_high_margin
       and psrr_low_margin at 40 dB.
   * - R5
     - noise_high 21.9 pA at tt, 28% of it the bias NMOS mirror's 1/f noise
       reaching the follower source through pbias.
     - medium
     - Bias mirror w 64 um and l 16 um with a 35 kohm cascode bias resistor,
       lvt OTA mirror load, follower w 50 um and l 2 um. No filter on the
       follower source's gate (C3). 16.5 pA at tt and 19.0 pA at ff_hot in
       the ``.ci/run`` on a clean clone of commit 75bbec3.
     - ``noise`` row noise_high and the project's noise_high_margin at 20 pA,
       split by device in the design notes.
   * - R6
     - td 9.81 ns at fs with high passives and 105 C against 10 ns, because
       every delay stage's ramp moved in the same direction on an edge.
     - low
     - Each delay stage is two rc half-delays whose ramps move in opposite
       directions. td was then at most 8.67 ns at the crossings and 9.34 ns
       at the corners (ss_cold), and 9.36 ns at the corners after the later
       interlock repair (design notes). Its least is 3.38 ns (ff_cold) in
       the ``.ci/run`` on a clean clone of commit 75bbec3. With the driver
       drawn and its first two stages shortened (design notes, Clock driver
       layout), td is 3.32 to 8.65 ns at the corners and 3.19 to 9.23 ns over
       the mismatch samples in the ``.ci/run`` on a clean clone of commit
       44e8355.
     - ``clkdrv`` rows at every corner, phase_delay_mismatch with 10 samples
       at ss_cold and ff_cold, and the crossings run.

Review of the repairs
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A clamp at inn alone leaves about 57 us of settling after inn returns,
       because vota pinned at vss leaves cf away from its final charge.
     - high
     - Not fixed as stated. No circuit outside dial_ota held vota off vss
       without closing a second loop through cf, which latched in one variant
       and oscillated at 350 kHz in another (design notes, section on the
       overload clamp). vota still reached 1.1 mV at ss_hot in the clamp's
       design runs. The switched clamp recovers in 79.3 us there in the
       ``.ci/run`` on a clean clone of commit 75bbec3, inside the 100 us row.
     - ``overload`` row overload_recovery at ss_hot and ff_hot.
   * - C2
     - A clamp in the substrate leaks nanoamperes or misses the recovery.
     - high
     - lvt diode and series switch in a p-well on vref inside a deep n-well,
       the switch keeping the diode off inn in normal operation. The devices
       that drive the switch sit in the substrate on vss, since their source
       junctions would conduct into a well on vref. The leakage into inn was
       2.36 pA at ff_hot in the ``.ci/run`` on a clean clone of commit
       75bbec3.
     - ``clamp`` row clamp_leakage with 4 mV across it in each direction, at
       every corner.
   * - C3
     - A low-pass on the follower source's gate breaks the main bench.
     - high
     - No gate filter. The noise is cut at the bias mirror, the OTA load and
       the follower.
     - ``main`` rows main_typical and main_corners, ``noise`` rows.
   * - C4
     - A follower source of twice the length gives only 39.4 dB at ss_cold.
     - medium
     - Four times the length (l 4 um), which gave 43.6 dB at ss_cold when it
       was made (design notes, supply rejection of the follower).
     - ``psrr`` rows and the 40 dB margin rows.

Review of the signed-off channel
--------------------------------

The channel as signed off on both configurations was reviewed by reading its
netlists, extraction, layout script, datasheet and README, by trying a clean
clone as a new user would, and by runs of copies of its benches at the five
corners and the crossings. The extracted input stage is symmetric (the source
nets csa and csb carry 252.96 and 252.97 fF), the reset and steering race keeps
at least 257 mV of margin at ss_hot_lowrc, and the clamp closes only below a
vota of 38 to 47 mV, under the 85 mV that vota keeps in normal operation. The
cases below did not hold.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A clean clone with an empty HOME: ``make main``, the README's first
       command, stopped after 0.5 s because build/gds/dial_inpair.gds was
       made only by ``make layout``, and the README gave no order. The README
       also said that ``.ci/run`` installs what is missing, but Debian has no
       magic package and its ngspice is 44.2.
     - high
     - Every target that simulates depends on the GDS, which is drawn again
       only when its script is newer, and ``make layout`` keeps Magic's
       output in build/layout.log. ``make main`` prints its figures with
       their units. ``.ci/run`` checks for Magic, netgen, KLayout, ngspice 45
       or later, the sky130A PDK and signoff and stops with a message where
       one is missing, and installs only numpy and pytest from PyPI and make
       or python3 from Debian. The README says which tools come with the
       machine.
     - ``make test`` (165 tests passed, 7 s) and ``make main`` (the layout
       drawn first, gain_error_pct 2.01 %, 5 min 16 s on one core) on a
       clean clone of commit 39b7570 with an empty HOME. The ``.ci/run``
       checks were tried with magic missing, with an ngspice that reports
       44.2 and with PDK_ROOT unset, and stopped each time with its message.
   * - S2
     - overload_recovery ran at ss_hot and ff_hot with the clock stopped, on
       the reason that the hot corners are the slowest. With the clock
       running a copy of the bench gave 89.1 us at ss_cold and 91.6 us at the
       crossing fs_cold_highrc against 100 us, and 79.3 us at ss_hot.
     - medium
     - The ``overload`` bench runs with the 1 MHz clock, and the row also
       runs at ss_cold, where rf and cf are highest and the recovery slowest.
       The datasheet quotes the worst figure.
     - ``overload`` row overload_recovery at ss_cold, ss_hot and ff_hot, and
       at fs_cold_highrc in the crossings. In the ``.ci/run`` on a clean clone of commit 0ab8cab: 89.2 us at ss_cold, 79.7 us at ss_hot, 49.1 us at ff_hot.
   * - S3
     - ``main`` at ff_hot_highrc read the low range's zero level 7 us after
       the 3 uA step, 4.3 of its 1.6 us time constants, and gave 18.7% where
       the settled reading is 20.6%.
     - medium
     - Every level of ``main`` is read after 5.3 time constants of its range
       at the slowest rc corner that the crossings reach, the first counted
       from the end of the supply ramp. The bench also prints the output
       levels.
     - ``main`` rows main_typical and main_corners, and ``main`` at
       ff_hot_highrc and ss_cold_1v98 in the crossings. In the ``.ci/run`` on a clean clone of commit 0ab8cab: 0.86% at tt and 16.2% at ss_hot. The crossings' figures are in the design notes.
   * - S4
     - The clamp's netlist comment, the design notes and rows R1 and C2 put
       every clamp device in the vref p-well, but only the switch and the
       diode units have their body on vref. The reference, sense and driver
       NMOS have body vss. A copy with those three on vref drew 660 nA from
       vref at ss_hot and ff_hot through forward-biased source junctions,
       which clamp_leakage, the current into inn, cannot see.
     - medium
     - The design notes and rows R1 and C2 give the switch and the diode in
       the p-well and the other NMOS in the substrate on vss. The netlist
       comment is corrected with the circuit, and in the layout only the
       switch and the diode go in the p-well.
     - clamp_vref_current in ``signoff/dial_clamp.toml``, the current from
       vref with the switch open at ss_hot and ff_hot, at most 100 nA (the vref
       pin's budget in power-down): 7.1e-4 nA at both, extracted, in
       the ``.ci/run`` on a clean clone of commit 44e8355. LVS of the drawn clamp compares the bodies: a schematic copy
       with xns on vref failed it.
   * - S5
     - Datasheet: the clock-stopped vref current of 0.16 nA is the sensor's
       10 Mohm across the loop's 1.58 mV systematic input offset, which the
       datasheet did not give. The characteristics table gave only the worst
       of each row, with no min, typ and max, no transimpedance and no output
       levels, and the supply current included the 10 uA bias input unsaid.
     - medium
     - ``ratio`` prints the input offset of each phase at zero input. The
       table gives min, typ and max with units and conditions, adds the
       transimpedance and output levels from the ``main`` logs and the offset
       and its spread from the ``ratio`` logs, and the new row
       supply_current_corners holds the supply current, bias input included,
       at every corner. The datasheet explains the vref current, names the
       checks that were not run and the benches that drive a block ideally.
       Each plot names its run, the noise plot gives its integral against
       the 50 pA limit, and the layout image has a scale bar.
     - Tests of doc/characteristics.py, doc/plots.py, the layout image
       script and tools/figures.py on their cases. The table from ``signoff
       run -j 2`` of both configurations on a clean clone of commit 09320db
       (both SIGNOFF PASS, 68 min of wall time for signoff/dial.toml), the
       plots from ``make datasheet`` on commit 4261e97.
   * - S6
     - The design notes and the review stated figures of the first cut in
       the present tense (first-stage node 0.58 V, ibias margin 0.64 V, a
       49 kohm delay element, the first noise split, the source nets'
       coupling of the first extraction).
     - low
     - A past failure keeps its figure and says that it was then. A statement
       about the circuit as it stands names its run, the ``.ci/run`` on a
       clean clone of commit 75bbec3 where that run gives the figure, or the
       earlier run that gave it. The coupling was read again from the present
       extraction.
     - Reading.
   * - S7
     - bench/loop.sp said that it repeats the channel's wiring but left out
       the wire loads of ip/dial.spice (pbias, the six phases, iin), and
       measured the loop gain at 1 kHz without printing it.
     - low
     - The loop bench carries every wire load of ip/dial.spice, the power-down
       nets included, and prints loop_gain_1khz_db.
     - ``loop`` at tt: ``signoff sim`` at tt after the change gave a loop gain at 1 kHz of 55.7 to 58.0 dB and margins of 114.5 and 109.3 degrees. In the ``.ci/run`` on a clean clone of commit 0ab8cab the margin rows read 108.6 and 102.3 degrees at ff_hot (108.7 and 102.4 in the 75bbec3 run).
   * - S8
     - layout/dial_inpair.tcl fixed the unit pitch, the dummy offset, the row
       height and the track heights while the unit's outline followed w and
       l. Copies at l 0.37 and 0.40 um failed DRC (nwell.2a), and at w 27 um
       a finger the upper row's inn gate-tap bar shorted inp to inn.
     - medium
     - Every column, row, bus and trunk is computed from the generated unit's
       outline and the n-well spacing, and the script stops with a message
       where two wells come too close or a gate row meets a track.
     - ``make inpair-sizes`` at l 0.3, 0.35, 0.37, 0.4 and 0.5 um and at w 20,
       25, 27 and 30 um a finger: DRC pass and LVS match at every size. The
       drawn size gave SIGNOFF PASS in ``signoff run
       signoff/dial_inpair.toml``, area 14,534 um2 against 14,533 um2.

Review of the plan beyond the specification
-------------------------------------------

Power-down, the trim and the drawing of every leaf were reviewed against the
signed-off circuit with operating points and transients of copies that
carried the planned switches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Power-down with an input current and vota switched to vref: the
       tail's lvt leakage at a source-gate voltage of zero (0.53 nA at tt,
       355 nA at ff_hot) all reaches dp, which has no mirror current, so dp
       rose to 0.60 to 0.67 V and the second stage drew 191 to 508 uA from
       vref through the vota switch.
     - high
     - dial_stage2 holds dp at vss through a 1/0.15 um NMOS beside the vota
       switch. Its load also gets a gate on the drain side, open in
       power-down, because its lvt units leak 55 nA each at ff_hot, which
       would flow through the vota switch into vref.
     - pd_vref_current at every corner, both ranges, 30% of full scale:
       2.3 nA at most (ff_hot) in the ``.ci/run`` on a clean clone of commit 0ab8cab.
   * - P2
     - pd_supply_current as planned: the fixture fed ibias from vdd, so a
       bias source that stays on read 10.2 uA at tt. On the channel's own pin
       the logic that stays powered (clock driver and range decoder) leaked
       3.5 and 0.4 uA at ff_hot, because a pfet_01v8 of l 0.15 um leaks about
       0.1 uA a um there.
     - high
     - The power-down benches feed the bias from a supply of their own and
       print the ibias pin's current. The PMOS of the clock driver and the range decoder that are off in power-down are at l 0.25 to 0.3 um, or pull up through a series device that a delayed signal (cut) opens. The lvt loads of the second stage and the follower feed their nodes through switches on the drain side that open in power-down.
     - pd_supply_current at tt, pd_supply_current_corners at every corner:
       1.0 nA at tt and 482 nA at ff_hot in the ``.ci/run`` on a clean clone of commit 0ab8cab.
   * - P3
     - The trim's step was sized for pairs in weak inversion (gm1 0.28 mS).
       The pairs run in moderate inversion, with gm1 0.177 mS at tt and 0.163
       to 0.193 mS over the corners, so the planned 27 nA step would have
       moved the offset difference by 0.28 to 0.33 mV and missed trim_step at
       every corner. The plan's estimate of +26% for the step at 105 C was
       wrong too, because at a fixed process the step moves by +1.2% (ss) and
       -5.9% (ff) from 27 C to 105 C.
     - medium
     - dial_trim sinks 17 nA a unit, mirrored from a 68 nA reference that
       pbias feeds, so its current follows the bias and is not shaped for
       temperature. 31 codes of either sign cover about 6 mV. The code is
       found once at 27 C and 1.8 V from the offset difference at codes 0 and
       31, and held.
     - trim_step at every corner, 0.192 (ss_hot) to 0.199 mV (ss_cold);
       trim_residual over 30 samples at every corner, -0.173 to 0.240 mV
       (ss_cold); trimmed_ripple at most 0.596 mV pp (ff_cold, sample 8),
       all in the ``.ci/run`` on a clean clone of commit 44e8355.
   * - P4
     - Run time: 152 CPU-minutes on an idle machine and 207 to 225 under
       load before power-down, the trim and the other layouts, against 200.
     - medium
     - ripple steps at 10 ns, main at 20 ns and handover at 0.5 ns, each checked against its finer step at tt and its worst corner. ratio reloads the netlist only at a change of phase. The power-down rows add about 7 CPU-minutes.
     - The CPU minutes of each ``.ci/run`` in the design notes: the ``.ci/run`` on a clean clone of commit 0ab8cab: 17.7 min of wall time and 100.6 CPU-minutes on 8 cores.
