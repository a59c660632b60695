Design notes
============

Each note records a failure that was met while the circuits were designed,
with its cause and the fix. A figure of a failure or a repair is the one that
its run gave at the time, mostly ``signoff sim`` of one bench at one corner on
the schematics, and names that bench and corner. A figure of the circuit as it
stands names its run, usually the ``.ci/run`` on a clean clone of commit
75bbec3, whose worst figures are in the README.

Switch lengths of the lvt PMOS
------------------------------

The first netlist of dial_inpair drew its steering and precharge switches as
pfet_01v8_lvt with a length of 0.15 um, and ngspice stopped with "could not find
a valid modelname". The kit's lvt PMOS has no bin under 0.35 um. The switches
were redrawn at 0.35 um and widened (steering 20 um, precharge 10 um), which
gave a steering drop of 5.8 mV at ss_cold and 10.5 mV at ss_hot on the first cut
(``headroom``). In the ``.ci/run`` on a clean clone of commit 75bbec3 the drop
is at most 11.3 mV (ss_hot).

Idle-pair leakage at the hot corners
------------------------------------

With a mirror load of w 16 um and l 4 um the diode node dn sat at 0.66 V at
ss_hot. The idle pair, whose source and well rest at 0.45 V, then saw its drain
0.21 V above its source and well and conducted 77 nA into vref at ss_hot and
56 nA at ff_hot (``headroom``, row idle_pair_leakage, limit 20 nA). The first
stage nodes were inside the 0.7 V budget of the architecture, but that budget
assumed a smaller pair. The mirror was widened to w 48 um at the same length,
which lowered dn to 0.58 V at ss_hot and the leakage to 12.5 nA (7.4 nA at
ff_hot) on the first cut. The input noise fell slightly with the lower mirror
gm, to 21.9 pA at tt. The mirror later moved to lvt devices (idle-pair leakage
at fs and 105 C, below).

Handover glitch
---------------

The first clocked run of the low range gave 2.2 mV of ripple at tt, 2.8 mV at
ss_cold and 3.0 mV at ff_cold with mismatch off (``ripple``), against 3 mV with
mismatch. At step 0 the incoming pair's source and well rise by 0.8 V, and at
step 3 the outgoing pair's fall by as much. Each edge couples through the pair's
drain junctions into both first-stage nodes. The diode node dn carries 2.5 pF of
mirror gate and stays low, while dp carried only about 1 pF, so dp jumped by
100 mV. The second stage works in weak inversion, so such a spike multiplies its
current and vota fell by 60 mV for some tens of ns at every edge. A 2 pF MIM
capacitor from dp to vss holds the spike down. The ripple without mismatch fell
to 0.61 mV at tt and 0.78 mV at ff_cold, and the phase margin moved by less
than 2 degrees (``loop``).

Comparisons in ngspice control blocks
-------------------------------------

The first handover bench failed with "no such vector as 'dead'". Inside a
``.control`` block ``<`` and ``>`` are shell redirections, so ``let dead = dip
< -0.1`` wrote a file instead of a vector. Every bench compares with ``lt`` and
``gt``.

Current-starved phase delays
----------------------------

The first two versions of dial_clkdrv made td with current-starved inverters.
Biased by a copy of the 2.5 uA lvt unit of pbias, the starving device's own
drain junction loaded each stage and td reached 12 to 13 ns at tt, above the
10 ns that the handover allows at ss_cold. A smaller local NMOS mirror was kicked
by about 50 mV at every edge, and the three delays came out unequal (10.4, 12.1
and 12.4 ns). Each delay then became an inverter driving about 49 kohm of
res_high_po into 132 fF of MIM, followed by a restoring inverter whose threshold
stayed between 0.47 and 0.53 of vdd. In that version td lay between 3.3 ns
(ff_cold) and 9.0 ns (ss_hot) and the three delays agreed within 4%
(``clkdrv``). Each delay was later split into two rc half-delays of about
21 kohm (phase delay against process skew, below). pbias is still not used
inside the block.

Precharge decode
----------------

The precharge of a pair was first defined as "neither reset nor steered"
(precharge on while the reset is off and the steering switch is open). Built
that way, the precharge turns off only after the steering switch or the reset
has started to turn on, so a precharge and its own reset would conduct together
for a gate delay at every edge, and the replica reservoir would be dumped into
vref. The decode now raises three requests that never overlap logically (reset
from NOR(d0, d3), steering from (d1 + d2)(d0 + d3), precharge from
(d0 + d3) NOR(d1, d2)), and each output also waits until the other two of its
pair are sensed off. The extra (d0 + d3) term in the steering request gives the
reset priority when a runt raises both requests at once. Normal edges follow the
phase table exactly.

Noise by device
---------------

On the first cut the ``noise`` bench gave 21.9 pA rms at tt on the high range
from 1 Hz to 10 kHz, duty-weighted over the two static phases with the sensor's
10 Mohm noiseless. A run of the same deck with a summary for each generator
split the output noise power as follows.

.. list-table:: Noise by device, first cut
   :header-rows: 1

   * - Source
     - Share of output noise power
   * - rf and r_filt, thermal
     - 37%
   * - bias NMOS mirror, through pbias into the follower source
     - 29%
   * - OTA mirror load
     - 21%
   * - input pairs
     - 6%
   * - pbias diode
     - 3%
   * - follower
     - 2%
   * - follower source
     - 2%

The bias mirror reached the output outside the loop, through pbias and the
follower's current source. Longer bias and mirror devices were the remedy
(noise of the bias mirror and the output path, below, with the split after
it). The ``.ci/run`` on a clean clone of commit 75bbec3 gives 16.5 pA at tt.

Run time
--------

A transient's TSTEP also caps its step, because ngspice takes the smaller of
TSTEP and a fiftieth of the run as TMAX. The ripple, main and handover benches
therefore took a point every 1, 2 and 0.2 ns whether the circuit moved or not.
The source edges are breakpoints and the simulator's own error control shortens
the step at every handover, so each transient bench was tried at coarser steps
and took the coarsest one that kept its figures within the bench's own
resolution (ripple 3%, gain error 0.1 points, delays 0.1 ns, counts equal). The
ratio bench spent most of its time reloading the netlist. Its ``reset`` before
each of the eight operating points reloads the whole netlist with the kit's
models (about 0.3 s each time), and the plain Newton start then failed at seven
of the eight levels before gmin stepping converged. It now reloads once, at the
change of phase, moves the current and range sources with ``alter``, and starts
each operating point with gmin stepping (``option noopiter``).

.. list-table:: CPU time of the benches of ``signoff run signoff/dial.toml``
   :header-rows: 1

   * - Bench
     - Runs
     - Step or change
     - CPU s a run, before
     - CPU s a run, after
     - CPU-min, before
     - CPU-min, after
   * - ripple
     - 100
     - 1 ns to 10 ns
     - 47.1
     - 13.7
     - 78.4
     - 22.8
   * - main
     - 5
     - 2 ns to 20 ns, 231 us to 303 us
     - 242.8
     - 136.1
     - 20.2
     - 11.3
   * - handover
     - 25
     - 0.2 ns to 0.5 ns
     - 41.7
     - 21.0
     - 17.4
     - 8.7
   * - ratio
     - 150
     - one reload a phase
     - 4.05
     - 2.15
     - 10.1
     - 5.4
   * - clkdrv
     - 35
     - none (0.5 ns)
     - 12.2
     - 12.2
     - 7.1
     - 7.1
   * - overload
     - 2, then 3
     - clock running, 330 us at 10 ns to 230 us at 20 ns
     - 40.4
     - 106.0
     - 1.3
     - 5.3
   * - model
     - 5
     -
     - 7.4
     - 7.4
     - 0.6
     - 0.6
   * - loop, psrr, headroom, bandwidth, noise, feedback, clamp
     - 5 each
     -
     - 0.6 to 5.6
     - 0.6 to 5.6
     - 1.6
     - 1.6
   * - supply
     - 1
     -
     - 20.0
     - 20.0
     - 0.3
     - 0.3
   * - total
     - 431, then 432
     -
     -
     -
     - 137.1
     - 63.2

The runs are those of the rows: 20 samples at each of the five corners for
ripple, 30 for ratio, the five corners and 10 samples at two of them for
handover, the five corners and 10 samples at three of them for clkdrv. A CPU
time is the user and system time of ``signoff sim signoff/dial.toml BENCH
--corner ... -j 2`` (ngspice and signoff together) divided by its runs, on this
8-core machine while other work shared it. "Before" is the deck of commit
9833276, timed at tt and ff_cold with their samples (ripple, handover), at tt,
ss_hot and ff_cold (main), at the five corners (ratio) and at ss_hot and ff_hot
(overload). "After" is the deck as committed, timed at the five corners, with
the samples of ripple and ratio at every corner and those of handover and clkdrv
at tt and ff_cold (and ss_cold for clkdrv). The benches that did not change were
timed once at their corners. The idle
clean-clone run quoted in DIAL architecture (section Run time) gave 82
CPU-minutes for ripple, 25 for main, 22 for handover, 10 for ratio and 7 for
clkdrv, near the figures before in the table.

clkdrv keeps its 0.5 ns step. At 1 ns the reset-to-steering delay at ss_cold
moved from 9.358 to 9.537 ns and sample 7 at ss_cold read 10.08 ns against the
10 ns of phase_delay_mismatch, and at 2 ns the same delay read 8.776 ns. The
handover bench at 1 ns read every source dip lower, by up to 5.1% (ff_cold,
sample 9), so it takes 0.5 ns.

.. list-table:: Figures of the changed benches before and after
   :header-rows: 1

   * - Bench, figure
     - Corner
     - Before
     - After
   * - ripple, ripple_low_mvpp, worst of 20 samples
     - tt
     - 1.179 mV pp (sample 14)
     - 1.172 mV pp (sample 14)
   * - ripple, ripple_low_mvpp, worst of 20 samples
     - ff_cold
     - 1.561 mV pp (sample 14)
     - 1.574 mV pp (sample 14)
   * - main, gain_error_pct, new plateaus at 2 ns and 20 ns
     - tt
     - 1.301%
     - 1.289%
   * - main, gain_error_pct, new plateaus at 2 ns and 20 ns
     - ss_hot
     - 15.620%
     - 15.623%
   * - main, gain_error_pct, new plateaus at 2 ns and 20 ns
     - ff_cold
     - 15.478%
     - 15.478%
   * - handover, source_dip_mv and dead_ns
     - tt
     - 50.25 mV, 0 ns
     - 50.31 mV, 0 ns
   * - handover, source_dip_mv and dead_ns, worst of 10 samples
     - ff_cold
     - 57.07 mV (sample 3), 0 ns
     - 56.39 mV (sample 2), 0 ns
   * - ratio, ratio, worst of 30 samples
     - tt
     - 9.9743 (sample 28)
     - 9.9743 (sample 28)
   * - ratio, ratio, worst of 30 samples
     - ff_cold
     - 9.97298 (sample 28)
     - 9.97298 (sample 28)
   * - overload, recovery_us, clock running, 330 us at 10 ns and 230 us at 20 ns
     - ss_cold
     - 89.146 us
     - 89.135 us
   * - overload, recovery_us, clock running, 330 us at 10 ns and 230 us at 20 ns
     - fs_cold_highrc
     - 91.573 us
     - 91.567 us

Every figure comes from ``signoff sim`` at the corner named, on signoff/dial.toml
or, for fs_cold_highrc, sweeps/crossings.toml, with the deck before and after
the change. The main rows compare the step alone, both on the plateaus of the
settling repair (see Settling of the main bench, which also gives the figures
before that repair). Every one of ratio's 300 values (30 samples, two phases)
at each of the five corners was the same to the printed six digits. The
handover's dead time stayed at zero in all 25 runs compared, and no source dip
moved by more than 2.0%.

The ripple of the smaller samples is resolved less well than its worst. Over the
80 values at tt and ff_cold the largest move from 1 ns was 4.1% at 10 ns (tt,
sample 13, 0.674 to 0.647 mV pp), and 3.7%, 3.3% and 3.5% at 2, 3 and 5 ns, so
the move does not shrink with the step. The decks that ``signoff sim`` wrote
for tt samples 6, 11, 13 and 17 were run again in ngspice at 0.5 ns, which put the 1 ns figures up to 2.5% off
(sample 13 read 0.659 mV pp at 0.5 ns and 0.674 at 1 ns) and the 10 ns figures
within 2.7%. The worst samples at tt and ff_cold, which set the row, moved by
at most 1.0%. With 10 ns steps the worst ripple at the other corners was
1.095 mV pp (ss_cold), 0.912 mV pp (ss_hot) and 1.240 mV pp (ff_hot, sample
14).

The table adds up to 63 CPU-minutes for the benches of signoff/dial.toml
against 137 before. A whole ``signoff run signoff/dial.toml -j 2`` on commit
925864e ran the 432 runs in 1840 s of wall time and 60.7 CPU-minutes and gave
SIGNOFF PASS, with every figure as above. ``signoff run
signoff/dial_inpair.toml -j 2`` took 3.2 CPU-minutes (SIGNOFF PASS), and
``make test`` and ``make layout`` take seconds. A whole ``.ci/run`` should
therefore take about 65 CPU-minutes, and about 85 once the planned 20
CPU-minutes of power-down rows are added.

The power-down rows came in at less than planned: ``powerdown`` takes about
3 CPU-seconds a corner and ``wakeup`` about 76 (both ranges, timed through
``signoff sim`` at tt and ss_hot), 6.6 CPU-minutes at the five corners. The
clock driver's longer devices (Logic in power-down) made a clkdrv run about
25% dearer, about 2 CPU-minutes more. The ``.ci/run`` on a clean clone of
commit 0ab8cab, with ../shared beside it and an empty HOME, which holds all of
these, ended with "every step passed" in 1062 s (17.7 min) of wall time and
100.6 CPU-minutes (5931 s user, 103 s system, ``/usr/bin/time -v``) on 8
cores. Both configurations gave SIGNOFF PASS, and the spec check of
signoff/dial.toml took 1002 s. That is more than the 72 CPU-minutes that the
table and the new rows add up to. The table's times come from runs on two
workers, and the CI run keeps all eight cores busy. No run separated that
effect from the others, so the 28 CPU-minutes between the two are not
accounted for here.

The same run on a clean clone of commit 7ceb0cf, which changed only documents,
tests and comment lines after 0ab8cab, ended with "every step passed" in 858 s
(14.3 min) of wall time and 102.6 CPU-minutes (6047 s user, 107 s system), both
configurations at SIGNOFF PASS.

With dial_stage2, dial_feedback, dial_filter and dial_bias drawn and extracted
in the channel, and a configuration of its own for each, ``.ci/run`` on a clean
clone of commit d529b58 with ../shared beside it and an empty HOME ended with
"every step passed" in 1065 s (17.7 min) of wall time and 122.0 CPU-minutes
(7199 s user, 122 s system, ``/usr/bin/time -v``) on 8 cores. All six
configurations gave SIGNOFF PASS. The spec check of signoff/dial.toml took
941 s, and each new configuration took well under its 3 CPU-minutes
(dial_feedback, the dearest with its 30 samples, 1.3 CPU-minutes when timed
alone on two cores). Of the 19 CPU-minutes more than the 7ceb0cf run, the
four new configurations take about 2 (each timed alone), and the rest is most
likely the extracted leaves in the channel's benches. No run separated the two
further.

After the drawing procedures were shared in layout/draw.tcl (every GDS the same
by an XOR of all layers) and the datasheet's text followed the new run,
``.ci/run`` on a clean clone of commit 3e21f84 ended with "every step passed" in
1139 s (19.0 min) of wall time and 130.6 CPU-minutes (7705 s user, 133 s
system), all six configurations at SIGNOFF PASS and every figure of the
channel's table as in the d529b58 run. ``make main`` on a fresh clone with an
empty HOME now takes 4.3 min on one core, against 2 to 3 min with only the
input stage drawn.

The feedback network's resistor arrays then went through the same placement
procedures (its GDS the same by an XOR of all layers). ``.ci/run`` on a clean
clone of commit d28bfba ended with "every step passed" in 1003 s (16.7 min) of
wall time and 115.5 CPU-minutes (6817 s user, 115 s system), all six
configurations at SIGNOFF PASS and every figure of the channel's table as in
the 3e21f84 run. The spread of 15 CPU-minutes between the two runs of the same
netlists is most likely the spread between repeated runs on this machine.

With every leaf drawn and the trim added (three more configurations, the
trim's three command benches and its fault), ``.ci/run`` on a clean clone of
commit 44e8355 with ../shared beside it and an empty HOME ended with "every
step passed" in 2209 s (36.8 min) of wall time and 259.9 CPU-minutes (15356 s
user, 241 s system, ``/usr/bin/time -v``) on 8 cores, all nine
configurations at SIGNOFF PASS. That is over the 200 CPU-minutes that CI is held to, and the overrun is
not mended yet. For about its first 10 minutes a ``make main`` on one core and
one main run of the crossings shared the machine. The sums of each run's
wall time (from its deck's start to its log's end) put ripple at 77 minutes,
main at 53, handover at 27, overload at 19, ratio at 18, wakeup at 16, clkdrv
at 14 and trim_ripple at 12, against 23, 11, 9, 5, 5, 7 and 7 CPU-minutes in
the table above for the benches it has. The transients of the whole channel
grew two to five times dearer since the 0ab8cab run. The clock driver's
extraction is the most likely cause, because it adds coupled nodes to every
fast edge, but the trim's switches and the clamp's extraction came in at the
same time, and no run separated them. A ripple run of 24 us took 70
CPU-seconds with the driver extracted and 59 with its schematic (Channel with
every leaf drawn), both on a loaded machine, so the driver alone does not
explain it. The run before it, on commit
4f4e80b, which judged trim_residual's samples at tt alone, also passed every
step, in 57.5 min and 302 CPU-minutes, but it shared the machine with ``make
crossings`` for most of that time (a load near 16 on 8 cores), which inflates
the CPU time of every process, so its figure is not the run's cost. The trim's
own benches took about 4 CPU-minutes (trim, 150 runs of about 2 s), 10
(trim_ripple, 20 runs of about 30 s) and a few seconds (trim_step), timed
through ``signoff sim`` on two workers while other work shared the machine.
The three new configurations took 0.7 (dial_trim), 0.2 (dial_clamp) and 2.5
(dial_clkdrv) CPU-minutes each when timed alone, within their 3.

Earlier whole runs
~~~~~~~~~~~~~~~~~~

In the whole sign-off run on 8 cores the spec check took 759 s of wall time and
the simulations added up to about 100 CPU-minutes. The main bench (231 us of
simulated time) took 208 to 243 s at each corner, about 1.0 CPU-second for each
simulated clock period. Each of the 100 ripple runs of 24 us took 40 to 49 s.

With dial_inpair extracted, the overload clamp and the mismatch rows of the
phase sequence, one whole ``signoff run signoff/dial.toml`` took 24.3 min of
wall time and 188 CPU-minutes on 8 cores (SIGNOFF OPEN, model_agreement
pending). That is close to the 200 CPU-minutes that keep a 2-core machine
inside CI's two hours, so further rows with samples need that budget first.

After the crossing repairs (pairs at l 0.3 um, the reset and steering race, and
the overlap rows also at ss_hot), ``.ci/run`` on a clean clone of commit 59cd95f
with an empty HOME took 1494 s (24.9 min) of wall time and 193 CPU-minutes on
8 cores: the tests, the layout, ``signoff run signoff/dial.toml`` (spec 1421 s,
SIGNOFF OPEN with only the model rows pending) and ``signoff run
signoff/dial_inpair.toml`` (SIGNOFF PASS). Every row held. The worst ripple of
the low range rose from 1.32 mV pp (ff_cold, sample 2) to 1.56 mV pp (ff_cold,
sample 14) against 3 mV. In the ``make transfer`` run above the ripple
without mismatch fell at ff_cold (0.580 to 0.560 mV pp), at tt and at ff_hot,
and rose by at most 0.023 mV pp at the slow corners, so the rise at ff_cold is
in the part that mismatch makes. The shorter pairs' larger offset difference is
the likely cause, but no run separated the two circuit repairs.

With the model bench, the third planted fault and the coarser offset sweep,
``.ci/run`` on a clean clone of commit 75bbec3 with an empty HOME took 1630 s
(27.2 min) of wall time and 207 CPU-minutes on 8 cores, and ended with "every
step passed". ``signoff run signoff/dial.toml`` gave SIGNOFF PASS (spec
1555 s) and ``signoff run signoff/dial_inpair.toml`` gave SIGNOFF PASS (spec
25 s, faults 40 s). The model bench takes about 18 s a corner. An earlier run of
the same kind, on commit 10a28ac, took 1657 s and 211 CPU-minutes and failed on
the new fault (see the planted fault below). The last run before the model
(commit 0a5b6e1) had taken 1671 s and 217 CPU-minutes.

After the datasheet's curves moved into the model bench, four benches took the
channel's drive from one include and the netlist check again flagged m= on
kit devices, ``.ci/run`` on a clean clone of commit 493d465 took 1766 s
(29.4 min) and 225 CPU-minutes, with both configurations at SIGNOFF PASS and
every figure of the datasheet's table the same as in the 75bbec3 run. Those
changes left every netlist that CI simulates as it was, so the 18 CPU-minutes
between the two runs are most likely the spread between repeated runs on this
machine. The 200 CPU-minutes that keep a 2-core machine inside CI's two hours
were exceeded by 4 to 13%, which led to the step changes above.

Handover without precharge
--------------------------

A run of the ``handover`` bench at tt on a copy of dial_inpair without its
precharge switches showed the handover that the phase table alone gives. At
step 1 the incoming pair's source and well, resting at vref, share charge with
the active pair's, both sources fall by up to 361 mV, and neither pair conducts
until the tail has recharged them. The input stage was dead for 160 ns in 4 us,
about 20 ns at each handover, which is longer than td. The replica precharge of
dial_inpair removed it in the same run (0 ns, with a dip of 52 mV).

Phase delay against process skew
---------------------------------

At fs with high passives and 105 C the ``clkdrv`` bench gave td of 9.81 ns
against the phase_delay row's 10 ns (``signoff sim sweeps/crossings.toml clkdrv
--corner fs_hot_highrc``). Every delay stage ended in an inverter reading a slow
rc ramp, and a clk edge of either polarity drove all three ramps in the same
direction. A process skew moves the reading inverter's threshold, so at fs the
falling ramps crossed late on every stage (rising clk 6.6 ns, falling clk
9.8 ns). Each stage is now two rc half-delays of about 21 kohm and 132 fF, read
by inverters, so one ramp falls while the other rises and the skew cancels to
first order. Every stage inverts, and taps 1 and 3 take their polarity from
the first tap inverter.

After the change td lies between 3.47 ns (ff_cold) and 9.34 ns (ss_cold) at the
five corners, and at most 8.67 ns at the crossings (fs_cold_highrc, 8.42 ns at
fs_hot_highrc). With 10 mismatch samples it spans 3.09 ns (ff_cold, sample 2) to
9.78 ns (ss_cold, sample 7). The remaining spread within a corner is the decode,
whose steering output falls through three series PMOS and a weak NMOS, so the
reset-to-steering delay runs 0.8 ns (ff_cold) to 2.3 ns (ss_cold) longer than
the steering-to-steering delay.

Static operating point
----------------------

With the longer delay chain, 3 of 30 mismatch samples of ``ratio`` at tt gave
ratios of 7.88 to 11.68. Their operating points failed gmin and source stepping,
ngspice fell back to a transient op, and that stopped before inn had settled
(vota 2.6 mV off in sample 13). Finer gmin steps (``gminsteps=100``) made it
worse, with 8 of 30 samples falling back. The static-phase benches now include
bench/static_phase.spice, which gives newton the delay chain's static levels as
a nodeset. All 30 samples then converged without a transient op, and the ratio
spanned 9.928 to 10.028 at tt in that run.

Overload clamp
--------------

dial_clamp holds the summing node near vref when the input exceeds full scale. A
diode of 400 um of nfet_01v8_lvt (four units, l 0.42 um) runs from inn to vref
through a 10 um lvt switch. The switch and the diode units (xsw and xd1 to xd4)
have their body on vref and sit in one p-well on vref inside a deep n-well on
vdd, so none of their junctions is biased while the loop holds inn at vref. The
reference, sense and driver NMOS (xnr, xns, and xgn with xgnp below it) have
their body on vss and sit in the substrate. They must stay out of the p-well,
because their sources are on vss and vota, below vref. A copy of the clamp with
xnr, xns and xgn on vref
drew 660 nA from vref at ss_hot and ff_hot through their forward-biased source
junctions. clamp_leakage measures the current into inn and does not see that
current. The switch closes only when vota falls near vss. A common-gate
nfet_01v8 with its source on vota, biased from a weak-inversion diode at
0.25 uA, sinks four times its 0.125 uA pull-up at vota = 0, so its drain falls
once vota drops below Vt ln 4 (about 33 mV at 0 C and 45 mV at 105 C), and an
inverter closes the switch. In normal operation vota stays at 0.085 V or above,
the switch gate rests at vss and the diode is disconnected from inn. The switch
adds about 10 fF to inn and no conductance.

The p-well to deep n-well junction is not in the netlist. The kit models it as
sky130_fd_pr__model__parasitic__diode_pw2dn, which is not among the devices
that the netlist rule check admits. The junction lies between vref and vdd, so
it touches neither inn nor the leakage figure.

The ``clamp`` bench forces inn 4 mV either side of vref with vota at 0.085 V
and prints the leakage into inn in each direction. It also prints the clamp
level, the voltage from inn to vref at 2.3 uA with vota at vss. The
``overload`` bench gives the recovery on the whole channel: 3 uA on the low
range, the range changed to high, then 300 nA, and the time for out to come
within 1% of full scale. All figures below come from ``signoff sim`` on the
schematics, one run for each bench and corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Leakage (pA)
     - Clamp level (V)
     - Recovery without clamp (us)
     - Recovery with clamp (us)
     - Peak of inn with clamp (V)
   * - tt
     - 0.005
     - 0.325
     - 87.6
     - 68.8
     - 0.775
   * - ss_cold
     - 0.004
     - 0.382
     - 106.9
     - 88.2
     - 0.832
   * - ss_hot
     - 2.35
     - 0.261
     - 115.4
     - 79.4
     - 0.714
   * - ff_cold
     - 0.004
     - 0.331
     - 66.8
     - 53.7
     - 0.780
   * - ff_hot
     - 2.36
     - 0.210
     - 71.8
     - 48.9
     - 0.662

In those runs vota still reached vss during an overload (1.1 mV at ss_hot), and
after inn had returned to vref about 50 us of the high range's own settling
remained at ss_hot. Twelve diode units in place of four gave 74.3 us at ss_hot
(the overload deck run with the wider diode), which does not justify three times
the area.

Diode alone on inn
~~~~~~~~~~~~~~~~~~

The first clamp was the 400 um diode from inn to vref without a switch. It
recovered in 79.9 us at ss_hot, but its leakage was 2466 to 2624 pA at ff_hot
and 850 to 895 pA at ss_hot (``clamp``), against 300 pA. An lvt device of
l 0.42 um carries about 20 nA at zero gate voltage per 400 um at 105 C, and a
diode trades leakage against clamp level by n Vt for each factor of e, so
300 pA would have raised the level to about 0.34 V at ss_hot. Its conductance
at zero bias (0.62 uS at ff_hot) was not far below 1/rf either. The series
switch was added, which frees the diode's size from the leakage row.

Switch from vota without a diode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A switch from inn to vref, closed from vota as above but with no diode, held
inn within 1 mV of vref and vota at 20 mV during the overload, which is the
state that recovers fastest. It latched instead. After the input fell to
300 nA, vota stayed at 15 mV for the rest of the run at ss_hot (``overload``).
The OTA balances with inn 1.28 mV below vref at ss_hot (0.44842 V against
0.44970 V). A switch that holds inn at vref leaves the OTA's input on the side
that drives vota down, and it sources the current that rf draws beyond the
input, so the state holds with the input in range. The series diode conducts
only from inn into vref, which removes the latch.

Sink to vss
~~~~~~~~~~~

A variant replaced the diode to vref with a 2 um lvt diode to vss behind a
1 um nfet_01v8 switch, driven from vota in the same way. Its leakage was
7.0 pA at ff_hot (``clamp``), and it recovered in 27.1 us at ss_hot and 28.2 us
at ff_hot (``overload``), because the sink keeps drawing charge from inn after
the input falls and so restores cf before vota crosses the trip point. It was
not kept. With a mild overload (400 nA on the high range, a run of the
overload deck at ss_hot with that input held for 130 us) the sink pulls inn
below vref, vota rises above the trip point, the switch opens and the cycle
repeats. The switch gate toggled between vss and 1.56 V at about 350 kHz, with
vota between 47 and 53 mV. The clamp to vref conducts only while inn is above
vref, so the same run with dial_clamp as built holds the switch closed and vota
at 1.9 mV without any oscillation.

Keeping vota off vss
~~~~~~~~~~~~~~~~~~~~

No circuit inside dial_clamp was found that keeps vota off vss. The second
stage sinks milliamperes with dp high, so vota can only be held by keeping the
OTA out of saturation through inn. A clamp controlled from vota then closes a
second loop around the OTA through cf. For that loop to be stable its
transconductance from vota into inn must stay below about cf times the
crossover (38 uS), while the clamp must go from less than 300 pA at a vota of
0.085 V to 2.7 uA before vota reaches vss. This is a hand analysis, and the
two variants above show the two outcomes, a latch and an oscillation. A limit
on the second stage's drive near vss, placed inside dial_ota on dp, would hold
vota without a loop through cf.

Input stage layout
------------------

dial_inpair is drawn by a Magic script (``make layout``) with the kit's device
generators and extracted with capacitance only. The block measures 72.4 um by
200.7 um (14,533 um2, ``dial_inpair.area_um2``), and about a third of it is the
70 um square reservoir of the replica. ``signoff run signoff/dial_inpair.toml``
passes DRC in KLayout's deck and in Magic's full rules, matches in LVS, and meets
its one row at every corner.

.. image:: dial_inpair.png
   :width: 200px

Pair array
~~~~~~~~~~

Each pair device is two units of pfet_01v8 with 8 fingers of w 25 um and l
0.3 um (200 um a unit; l 0.35 um until the crossings run, see below). Every unit comes from the same generator call, has the
same orientation and sits in its own n-well inside its own guard ring, which is
strapped to the unit's source bars. The eight units form two rows of four with a
two-finger dummy at each row end (every terminal of a dummy on vdd).

.. list-table::
   :header-rows: 1

   * - Row
     - Column 1
     - Column 2
     - Column 3
     - Column 4
   * - upper
     - a, inp
     - a, inn
     - b, inn
     - b, inp
   * - lower
     - b, inp
     - b, inn
     - a, inn
     - a, inp

The two units of every device are point-symmetric about the centre of the array,
so a linear gradient leaves no offset in any pair. The inp units of both pairs
hold the outer columns and the inn units the inner ones. A gradient that is even
across the array then moves the offsets of both pairs alike, and the offset
difference, which is what returns as ripple, does not see it. Both wells also
have the same neighbours (a dummy on one side of each outer unit).

The outer diffusion strips of a unit are sources, so each of its four drain
strips is shared by two fingers. The extracted drain area is 29 um2 a unit
against 58 um2 for one unshared device of the same width, which halves the
junctions through which the idle pair leaks into vref. Drains cannot be shared
between units, because neighbouring units sit in wells on different nets.

The source, drain and gate of each unit leave on metal3 stubs to metal2 tracks in
the channel between the rows, in the order inp, dp, vdd, csa, csb, vdd, dn and
inn. The two vdd tracks shield the source tracks from the drain tracks, so that
each well's edge at a handover couples equally into dp and dn. In the extracted
netlist csa couples 57.4 fF to dp and 57.5 fF to dn (csb 57.3 and 57.4 fF), and
the two source nets carry 252.96 and 252.97 fF in all (``signoff extract
signoff/dial_inpair.toml`` of the layout as it stands since commit 75bbec3).

The tail (8 fingers of w 20 um, l 1 um, one unit a finger, drains inner) sits on
the axis above the array with a steering switch on each side. The replica unit,
drawn by the same call as the pair units, sits on the axis below, between its
two source units, with the reservoir under it. The reset and precharge switches
of pair a are on the left at the channel's height and those of pair b mirror
them on the right. The kit's MIM generator stops at 30 um, so the reservoir's
plates are painted, and the extraction gives one cap_mim_m3_1 of w 70 um and
l 70 um as in the schematic.

Unit size
~~~~~~~~~

The first script fixed the unit pitch, the dummy offset, the row height and
the track heights as numbers while the unit's outline followed w and l. Copies
of that script (commit 48dc6d2) with the unit's size changed failed: at l 0.37
and 0.40 um DRC found nwell.2a (wells of neighbouring units closer than
1.27 um), and at w 27 um per finger LVS failed as well as DRC, because the
upper row's inn gate-tap bar landed on the inp track and shorted inp to inn. The script now reads the
unit's and the dummy's outline from the generator (``outline`` in
layout/draw.tcl) and places every column, row, bus, trunk and the replica from
them: the wells keep 1.81 um between units and 1.66 um to the dummies, each
row's outline clears the track band by 0.055 um, and every x beyond the array
follows the dummies' outer edge. The script stops with a message where two
wells would come closer than 1.27 um, where the nearer gate row's bar would
come within 0.14 um of the tracks, or where the replica's well would meet its
sources' wells.

``make inpair-sizes`` (sweeps/inpair_sizes.sh) draws a copy of the cell at
each size, with the pair units and the replica set to the same w and l in the
copy's schematic, and runs ``signoff run --only drc,lvs`` on it. Its run on the
tree of this note's commit gave:

.. list-table:: dial_inpair at other unit sizes (``make inpair-sizes``)
   :header-rows: 1

   * - Finger w
     - l
     - DRC
     - LVS
     - Area
   * - 25 um
     - 0.30 um
     - pass
     - match
     - 14,534 um2
   * - 25 um
     - 0.35 um
     - pass
     - match
     - 14,896 um2
   * - 25 um
     - 0.37 um
     - pass
     - match
     - 15,040 um2
   * - 25 um
     - 0.40 um
     - pass
     - match
     - 15,257 um2
   * - 25 um
     - 0.50 um
     - pass
     - match
     - 15,980 um2
   * - 20 um
     - 0.30 um
     - pass
     - match
     - 13,448 um2
   * - 27 um
     - 0.30 um
     - pass
     - match
     - 14,969 um2
   * - 30 um
     - 0.30 um
     - pass
     - match
     - 15,621 um2

The drawn size (w 25 um, l 0.3 um) moved by at most 5 nm and its area from
14,533 to 14,534 um2. ``signoff run signoff/dial_inpair.toml`` on it passed
DRC, LVS, its row and both faults. The extraction now lists the devices in
another order, and the kit's mismatch draws follow that order, so the same
seeds gave a worst pair offset difference of 2.72 mV instead of 2.51 mV
(limit 4.2 mV). A copy of the script with its unit gap set to 1.0 um stopped
with "unit wells 1.0 um apart, under the n-well spacing" and wrote no GDS.

Offset difference and its limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row pair_offset_difference of ``signoff/dial_inpair.toml`` holds the
extracted block alone. Its testbench steers the tail to one pair while the other
is reset, holds dp and dn at 0.6 V (the first-stage level at tt in
``headroom``), sweeps inp and takes the input at which the two drain currents
are equal as that pair's offset. Held nodes add no mismatch of their own. The
bench prints pair a's offset minus pair b's. With the pairs at l 0.35 um,
``signoff run signoff/dial_inpair.toml`` gave a sigma of 1.01 mV over the 30
samples and values from -1.91 to 2.10 mV (ss_hot, sample 29), nearly the same
at every corner. At l 0.3 um the worst is 2.51 mV (ss_cold, sample 9) in
the ``.ci/run`` on a clean clone of commit 75bbec3.

The limit is the share of the 3 mV pp of ripple_low that the offset difference
may take. ``make transfer`` measures the ripple of the low range with a known
offset on pair a, set by a source in series with the gates of its inp units in
a schematic copy of the input stage, and the ripple of the extracted channel
with no mismatch (``ripple``, no samples). The transfer is the slope of the
ripple between offsets of 4 and 8 mV of either sign, the worse of the two.

The limit was set from the run with the pairs at l 0.35 um. The worse glitch of
the two columns was then 0.709 mV and the worst transfer 0.543 mV pp per mV,
both at ff_cold, so the row's limit is (3 - 0.709) / 0.543 = 4.2 mV of either
sign. The peak-to-peak of a sum is at most the sum of the parts, so a pair
difference inside the limit keeps the ripple under 3 mV pp at every corner.

The table is the run made again after the pairs went to l 0.3 um and the reset
pull-ups were weakened (``make transfer``, 811 s of wall time and 23
CPU-minutes). Its worst glitch is 0.586 mV and its worst transfer 0.537 mV pp
per mV, both at ff_cold, which would allow (3 - 0.586) / 0.537 = 4.5 mV. The row
keeps the tighter 4.2 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ripple, no mismatch, extracted (mV pp)
     - Ripple, no offset, schematic copy (mV pp)
     - Ripple at 4 / 8 mV (mV pp)
     - Ripple at -4 / -8 mV (mV pp)
     - Transfer (mV pp per mV)
   * - tt
     - 0.431
     - 0.467
     - 1.928 / 3.447
     - 1.938 / 3.468
     - 0.382
   * - ss_cold
     - 0.544
     - 0.601
     - 1.648 / 2.799
     - 1.683 / 2.838
     - 0.289
   * - ss_hot
     - 0.376
     - 0.360
     - 1.394 / 2.488
     - 1.424 / 2.511
     - 0.274
   * - ff_cold
     - 0.560
     - 0.586
     - 2.636 / 4.769
     - 2.645 / 4.791
     - 0.537
   * - ff_hot
     - 0.305
     - 0.310
     - 2.207 / 4.188
     - 2.219 / 4.208
     - 0.497

Channel with the extracted input stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/dial.toml`` simulates the extracted input stage in every bench. The
figures below compared it with the schematic (``--schematic``, wire loads
removed) on the same benches when the input stage was first extracted, with the
pairs at l 0.35 um and the first cut's bias mirror and OTA load.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Extracted
     - Schematic
   * - ``headroom``, tt
     - active pair source-gate voltage
     - 0.796 V
     - 0.798 V
   * - ``headroom``, tt
     - steering drop
     - 6.78 mV
     - 6.75 mV
   * - ``headroom``, tt
     - tail source-drain voltage
     - 0.547 V
     - 0.545 V
   * - ``headroom``, tt
     - higher first-stage node
     - 0.607 V
     - 0.607 V
   * - ``headroom``, tt
     - idle pair leakage into vref
     - 0.011 nA
     - 0.027 nA
   * - ``handover``, tt
     - dead time, source dip
     - 0 ns, 51.7 mV
     - 0 ns, 52.0 mV
   * - ``noise``, tt
     - input noise, high range
     - 21.9 pA
     - 21.9 pA
   * - ``ripple``, tt, 20 samples
     - worst ripple, low range
     - 1.23 mV pp (sample 20)
     - 1.53 mV pp (sample 18)
   * - ``ripple``, ff_cold, 20 samples
     - worst ripple, low range
     - 1.71 mV pp (sample 20)
     - 2.07 mV pp (sample 18)

The idle pair's leakage at tt fell to less than half with the shared drains.
The ripple was also lower with the layout. The drawn block has half of the
schematic's drain junction area, and its wiring differs from the schematic's
estimated wire loads, but the two effects were not separated.

Layout failures met
~~~~~~~~~~~~~~~~~~~

The first GDS had 160 contact spacing errors (mcon.2) and metal1 slivers
(met1.1) at the corners of every guard ring. The generator's contact rows on all
four sides of a ring collide at its corners. The top and bottom rows now cover
70% of their side, and the small NMOS ring of a reset switch has contacts only
along its top and bottom.

The single-finger reset switches failed the metal1 minimum area (m1.6) on their
gate contacts, and every source stub of the lower row started at the wrong bar,
which left a via stack alone on metal3 (m3.6). Gate bars are now at least
0.6 um long, and the lower row's stubs start from its lower source bar.

The first array put the inp units of pair a and the inn units of pair b in the
outer columns, so an even gradient entered both pair offsets with opposite signs
and doubled in their difference. The second kept pair a outer and pair b inner.
It cancelled the gradient, but csa then faced the vdd dummies (7.5 fF to vdd
against 2.0 fF for csb), and the ripple with no mismatch rose from 0.46 to
0.89 mV pp at tt and to 1.08 mV pp at ff_cold (``ripple``, no samples). The
present order, inp units outer, gives both wells the same neighbours.

With the tracks in the order inp, dp, csa, csb, dn, inn, csa ran beside dp and
csb beside dn, and csa coupled 55.9 fF to dp against 54.0 fF to dn. The vdd
shields between source and drain tracks brought the two within 0.2 fF. With the
third order and the shields the ripple with no mismatch was 0.457 mV pp at tt and
0.580 mV pp at ff_cold, with the pairs at l 0.35 um.

The first transfer bench shifted pair a's threshold with ngspice's ``alter`` of
the BSIM4 instance parameter delvto. At tt it worked, but at the other corners
the altered instances left the corner: ``alter delvto = 0`` alone gave pair a an
offset of 14.5 mV at ss_hot in the offset bench, and the ripple with no intended
offset came out at 4.8 mV pp (ss_cold) to 8.4 mV pp (ff_cold). The offset is now
set by a source in series with the gates in a schematic copy of the input stage.

A second version took the transfer as the ripple's rise from 0 to 2 mV of offset
(0.378 mV pp per mV at tt, 0.520 at ff_cold). Part of the square wave hides under
the handover glitch at that size, which understates the gain, so the slope between
4 and 8 mV is used.

Second stage layout
-------------------

dial_stage2 is drawn by ``layout/dial_stage2.tcl`` with the kit's device
generators and extracted with capacitance only. The block measures 198.0 um by
124.3 um (24,604 um2, ``dial_stage2.area_um2``), and the Miller capacitor's
array takes 124.3 um a side of it. ``signoff run signoff/dial_stage2.toml``
passes DRC in KLayout's deck and in Magic's full rules, matches in LVS, and
meets both of its rows at every corner.

.. image:: dial_stage2.png
   :width: 300px

Placement and matching
~~~~~~~~~~~~~~~~~~~~~~

The mirror load is one row of six units of nfet_01v8_lvt (2 fingers of w 12 um,
l 4 um). A dummy sits at each end, and the diode and output units are
interdigitated in the order A B B A about the axis, so a linear gradient leaves
the mirror balanced. The outer strips of a unit are sources, so each drain strip
is shared by two fingers. The second stage (8 fingers of w 25 um, l 0.5 um) and
its lvt PMOS load (8 fingers of w 20 um, l 1 um, one schematic unit a finger)
sit on the axis in rows of their own, with the power-down switches beside them.
The Miller capacitor is four MIM units of 61 um a side in two rows, the top
plates joined on metal4 and the bottom plates on one metal3 sheet, with the
nulling resistor beside the array. The dp capacitor (31.5 um a side) sits above
the load. LVS merges the four units into the schematic's single 122 um device
(14,884 um2 of plate in both). The four units carry about 0.09 pF more
perimeter capacitance at tt, which only the extraction holds.

The simulated mismatch depends on W·L alone. It does not see the
interdigitation, the dummies or the unit rows, so the block's rows are chosen
for what the drawing can move, which is capacitance.

Rows
~~~~

The testbench (``stage2_gbw``) drives dp and dn from an ideal 0.18 mS
transconductor in place of the input pair, with 6 pF on vota (cf in series with
the summing node, and the filter input and clamp sense) and the input stage's
drain capacitance extracted at tt (0.31 pF from each of dp and dn to ground,
72 fF between them). It holds vota at the channel's 0.45 V through a servo that
acts at dc only.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - stage2_gain_bandwidth
     - gain times frequency at 100 kHz
     - 0.8 to 1.5 MHz, the OTA gain-bandwidth budget
   * - stage2_phase_margin
     - 180 degrees plus the phase of vota where the gain is 2, the crossover at
       a feedback factor of 0.5
     - at least 71.6 degrees, which a second pole at three times the crossover
       leaves

The first row is set by Cc and the wiring across it. The second is moved by the
dp capacitor, the wiring on dp and vota, and rz. The gain is taken at 100 kHz
rather than at unity, because the zero of rz and Cc flattens the gain between
1 and 2 above about 1 MHz, and the unity-gain point then fell anywhere from 2 to
9 MHz with the corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain-bandwidth, extracted (MHz)
     - Gain-bandwidth, schematic (MHz)
     - Phase margin, extracted (deg)
     - Crossover, extracted (MHz)
   * - tt
     - 0.900
     - 0.941
     - 116.1
     - 0.522
   * - ss_cold
     - 0.812
     - 0.845
     - 121.4
     - 0.497
   * - ss_hot
     - 0.809
     - 0.843
     - 119.9
     - 0.493
   * - ff_cold
     - 1.007
     - 1.057
     - 111.4
     - 0.558
   * - ff_hot
     - 1.004
     - 1.053
     - 109.6
     - 0.553

The extraction holds 1.287 pF from dp to mz, which equals Magic's
metal4-over-metal3 area capacitance over the plates (84.03 aF/um2 times
14,884 um2). The MIM's top plate lies between those metals and would shield
them, so this probably counts about 4.3% of Cc twice. No other extractor was
run to settle it. The rows are held with it, and the gain-bandwidth at ss_hot
is then 1.1% above its limit. With the pair's own gm1 at ss_cold (0.163 mS)
instead of the bench's 0.18 mS, the OTA's gain-bandwidth would be about
0.73 MHz. That figure is an estimate and was not simulated. The channel's loop
rows, which see the real pair, hold their phase margins with the crossover at
525 to 542 kHz at tt.

Failures met
~~~~~~~~~~~~

The first drawing failed LVS because the schematic still held its wire loads,
which were then removed. It also failed DRC in two places. The top and bottom
contact rows of the small PMOS ring (one finger, l 0.25 um) ended 0.135 um from
its side rows (m1.2), so ``layout/draw.tcl`` now shortens those rows on a small
ring (an XOR of dial_inpair against the former script's output was empty). The
second stage's gate stub and the mirror's dp stub put two via2 0.32 um apart on
the dp track (m3.4), so the gate now drops to dp on the mirror's own stub. The
script stops where that stub leaves the gate row. Redrawn with gate_p at
l 0.15 um, the load at 6 fingers, the mirror at l 3 um and the stage at w 20 um,
the script drew DRC-clean layouts, and with the mirror at w 10 um and l 5 um it
stopped with its message.

The channel's ``headroom`` bench took the second stage's vdsat from
``@m.xdut.xota.xstage.xm2a``, and the ``model`` bench's OTA deck took the tail
current from the mirror devices xl1 and xl2. The extraction keeps no device
names (its devices are X0 to X27, one a finger), so both failed with the drawn
stage. Each now simulates a copy of the device at the stage's own terminal
voltages, driven by voltage-controlled sources so that it loads nothing, and
reads the copy. On the schematic stage the copy gave the same stage2_sat_v as
the device it stands for (0.10226 to 0.4053 V at tt).

With the drawn stage in the channel at tt the loop's crossover fell from 533 to
549 kHz to 511 to 529 kHz, the gain error went from 0.862% to 0.839%, the
supply rejection moved by at most 0.22 dB, and the headroom figures agreed to
four digits (``signoff sim`` of a copy of the channel's configuration with only
the stage drawn, against the schematic stage without its wire loads).

Feedback network layout
-----------------------

dial_feedback is drawn by ``layout/dial_feedback.tcl`` with the kit's generators
and extracted with capacitance only. The block measures 18,526 um2
(``dial_feedback.area_um2``). ``signoff run signoff/dial_feedback.toml`` passes
DRC in KLayout's deck and in Magic's full rules, matches in LVS, meets its three
rows at every corner and catches its planted fault.

.. image:: dial_feedback.png
   :width: 200px

Resistor array
~~~~~~~~~~~~~~

Every unit of rf_high and rf_low is res_high_po of w 0.69 um and l 105.05 um
(50 kohm, 72 um2). The 22 units and two dummies come from one generator call,
in one row of 24 inside one guard ring, with the same orientation and
surroundings. Units 1 to 10 and 13 to 22 form rf_high, units 11 and 12 form
rf_low, and units 0 and 23 are dummies with both pads strapped to vss. Both
ranges share the centre of the array, so a linear gradient moves rf_high and
rf_low alike and leaves their ratio. Neighbouring units are joined by metal1
bridges on alternate ends. cf (cap_mim_m3_1, 77.31 um square) is placed beside
the array, and the force and sense gates of fl and fh stand over the array's
centre on either side of the fh riser, with the range decoder in the same row.

The kit's mismatch model of res_high_po depends on W·L alone. The simulated
ratio therefore sees the unit size and count, never the placement, the common
centroid or the dummies.

Rows
~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - network_pole_high
     - -3 dB frequency of vsense per unit current into inn, high range
     - 8.1 to 17.7 kHz
   * - network_pole_low
     - the same, low range
     - 88.5 to 177 kHz
   * - rf_ratio
     - rf_high over rf_low, 30 samples at each corner
     - 9.92 to 10.08

The pole rows (``feedback_pole``) hold inn with an ideal amplifier of gain 1e6
from inn to vota, so that only rf, cf and the extracted capacitance of the
network set the pole. This is the part of the channel's bandwidth that the
drawing can move. The lower limits are the poles that, in series with the
filter pole at the slow corners (340 kHz raised by 33% to 256 kHz), still give
bandwidth_high its 8 kHz and bandwidth_low its 80 kHz (8.01 and 88.3 kHz). The
upper limits are the budget's typical poles, 13.3 and 133 kHz, raised by the
same 33% that the passives move. In a copy of the block with cf 10% smaller
the high range read 18.5 kHz at ff_cold, and with cf 11% larger the low range
read 86.4 kHz at ss_hot, so both rows fail when the feedback capacitance is
about 6% too small or 9% too large. LVS also holds cf's size, so what only
these rows see is the capacitance of the wiring and of the array.

The ratio row (``feedback_ratio``) takes both branch resistances from operating
points at 30% of each range's full scale, read from inn to vsense through the
sense gate, which carries no current. range_ratio allows 1% about 10, and loop
gain and leakage take up to 0.2%, so the network keeps 0.8%, more than three
times the budget's unit mismatch sigma of 0.25% on the ratio.

.. list-table:: Extracted block, ``signoff run signoff/dial_feedback.toml``
   :header-rows: 1

   * - Corner
     - Pole, high range (kHz)
     - Pole, low range (kHz)
     - rf_ratio, least / greatest of 30
     - rf_ratio sigma
   * - tt
     - 12.710
     - 126.10
     - 9.9619 / 10.0391
     - 0.0182
   * - ss_cold
     - 10.323
     - 102.16
     - 9.9618 / 10.0391
     - 0.0182
   * - ss_hot
     - 9.737
     - 96.24
     - 9.9625 / 10.0388
     - 0.0181
   * - ff_cold
     - 16.651
     - 165.44
     - 9.9614 / 10.0393
     - 0.0183
   * - ff_hot
     - 15.705
     - 155.88
     - 9.9621 / 10.0390
     - 0.0182

The sigma of the ratio is 0.18%, inside the budget's 0.25%. The run took 1.27
CPU-minutes and 43 s of wall time on two cores.

On the schematic the poles are 13.25 and 131.5 kHz at tt. The extraction adds
0.506 pF from inn to vota, which is Magic's metal4-over-metal3 value
(84 aF/um2) across the 5,977 um2 of cf. The MIM's top plate lies between the
two metals, so this coupling is probably counted on top of the MIM's own
capacitance. No other extractor was run to settle it, and the rows keep the
extraction as it is, which errs towards a lower pole by about 4%.

Failures met
~~~~~~~~~~~~

The first ratio bench stopped with an ngspice error, because each operating
point opens a new plot and the high range's result was gone when the ratio was
taken. The high range's value is now held in a variable.

LVS compares the merged series length of each branch, so a unit bypassed by a
strap or drawn at another length is refused there: a strap across unit 5 gave
2101 um against the schematic's 1995.9 um. The planted fault
(``tests/faults/feedback_dummy_strap_on_unit.patch``) draws the right-hand
dummy's strap on unit 22 instead of unit 23, which leaves rf_high with 19 units
and the dummy with an open pad, and LVS catches it. No layout slip can be aimed
at rf_ratio, because the mismatch does not see placement.

The channel's planted fault on the sense gate (the nmos of the high range's
sense gate on fl instead of fh) was a patch of the schematic. With the block
extracted in ``signoff/dial.toml`` a schematic patch no longer reaches the
simulation, so the same slip is now a patch of ``layout/dial_feedback.tcl``,
drawn again by ``make layout``. It takes rf_high to 0.175 kohm at tt.

Filter layout
-------------

dial_filter is drawn by ``layout/dial_filter.tcl`` in one row on a common foot:
r_filt as two bars of res_high_po in one guard ring, the follower's current
source in two groups, the follower, the power-down switch above the pull-down,
and c_filt (48.3 um square) beside them, with the buses below the row. The
block measures 16,327 um2 (``dial_filter.area_um2``). ``signoff run
signoff/dial_filter.toml`` passes DRC in KLayout's deck and in Magic's full
rules, matches in LVS and meets both rows at every corner.

.. image:: dial_filter.png
   :width: 200px

The follower's four units of w 50 um and l 2 um are four fingers of one device
in one n-well, which is its body and is strapped to out. The source's eight
units of w 80 um and l 4 um are two groups of four fingers in one row. One
ring around all eight fingers would leave p-diffusion more than 15 um from an
n-tap (LU.3), so each group has its own ring, and the script stops where a
group would be too wide for that rule. vf runs between the vss and vsense buses,
away from vdd, because capacitance from vf to vdd would pass supply ripple to
the follower's gate.

The rows are on one bench (``dial_filter_ac``) with out loaded by 2 pF and
pbias from a diode of four lvt units at 10 uA, as in the channel. The filter
pole is the -3 dB frequency from vsense to out. Its lower limit, 230 kHz, lies
10% under the 256 kHz that the budget gives at ss_hot, which would cost the low
range about 1.5 kHz of its bandwidth margin there. Above 452 kHz (the budget's
340 kHz with the passives 33% low) c_filt or its wiring would be missing and
the clock-rate ripple at ff_cold would grow. The follower's supply rejection
is out over vdd at 100 kHz with vsense held, against the follower's 40 dB
budget. The capacitance of vf and source to vdd enters both rows.

.. list-table:: ``signoff run signoff/dial_filter.toml``, extracted
   :header-rows: 1

   * - Corner
     - Filter pole (kHz)
     - Follower supply rejection (dB)
   * - tt
     - 321.9
     - 48.1
   * - ss_cold
     - 261.1
     - 46.3
   * - ss_hot
     - 246.4
     - 47.6
   * - ff_cold
     - 422.2
     - 48.4
   * - ff_hot
     - 398.5
     - 49.2

The schematic with its former wire loads (10 fF on vf, 10 fF on source, 5 fF on
rmid) gave 337.5 kHz and 48.3 dB at tt and 257.1 kHz at ss_hot on the same
bench, so the drawing lowers the pole by 4.6%. The run took 13 CPU-seconds.

Bias layout
-----------

dial_bias is drawn by ``layout/dial_bias.tcl`` in one row: the cascode resistor,
the two mirror devices, the cascodes beside them, the power-down buffer and
switches in one column, the pbias diode and the 5 pF decoupling of pbias to vdd.
The block measures 15,622 um2 (``dial_bias.area_um2``). ``signoff run
signoff/dial_bias.toml`` passes DRC in both decks, matches in LVS and meets its
row at every corner.

.. image:: dial_bias.png
   :width: 200px

Each mirror device (w 64 um, l 16 um) is two units of w 32 um, in the order a b
b a, so the input and output devices share a centroid along the row. Every
unit is one finger with its source strip on the left, so all four have the
same orientation. The cascodes stand beside the mirror, the input cascode below
the output one, and the diode's four fingers have their outer strips on vdd.

The row is pbias's own supply rejection, vdd over the source-gate voltage of an
lvt unit fed from pbias at 100 kHz, with 10 uA into ibias (``dial_bias_psrr``).
At 100 kHz the diode's conductance holds pbias to vdd against the cascode's
output conductance and the capacitance of pbias to vss, and the decoupling to
vdd adds nothing there, because with the diode's conductance it forms a pole
of a few MHz. The
drawing therefore moves the figure through the wiring of pbias: a schematic
copy with 1 pF from pbias to vss gave 47.9 dB at tt, and one without the
decoupling gave the same 63.8 dB as with it. The limit, 50 dB, keeps pbias's
share of the follower's 40 dB budget under a third.

The extracted block gave 61.8 dB (ff_hot) to 63.6 dB (ss_cold), against 63.6
and 62.3 dB on the schematic with its former wire loads at tt and ff_hot. The
run took 12 CPU-seconds.

The first drawing failed metal2 spacing (m2.2) at the two switches of w 1 um.
On a single finger the upper strip's via bar came within 0.095 um of the gate
tap's bar. Both strip bars are now as narrow as their vias (0.26 um), which
leaves 0.165 um at w 1 um. Moving the upper strip's via below the centre
instead brought the two strips' bars too close on every single-finger switch
(m1.2 and m2.2).

The kit's mismatch depends on W·L alone, so no simulated figure of these two
blocks sees the interdigitation, the common centroid or the shared wells.

Trim layout
-----------

dial_trim is drawn by ``layout/dial_trim.tcl`` as one row of 37 single-finger
units, each in its own ring with the same orientation and the same wiring,
with the reference PMOS at the left end, the five enables and two steering
switches together at the right end, and the decode in a second row of 22
devices beside them. The unit order is a dummy, the ruler sequence 4 3 4 2 4 3
4 1 4 3 4 2 4 3 4, two diode units, the single trim0 unit, and the mirror image
of that half, with a dummy at the other end (gate, drain and source on vss).
Every bit and the diode units are symmetric about the trim0 unit, so each
centroid is the row's centre. The cell measures 362.8 by 12.0 um, 4,354 um2
(``dial_trim.area_um2``). ``signoff run signoff/dial_trim.toml`` passes DRC and
LVS and meets both rows at every corner.

.. image:: dial_trim.png
   :width: 200px

The first drawing ran sum as a track below the row, crossed by the risers of
the steering gates, which coupled 0.40 and 0.72 fF into it and gave a handover
charge of 1.06 fC. Alternating the switches' orientation and placing the sign
inverter beside them cut the coupling to 0.35 and 0.33 fF, but the charge rose
to 1.46 fC, because the coupling of steer_p had partly cancelled the charge
that sum carries from dp's level to dn's. sum is now a 0.2 um metal2 bar above
the switch rings, which no steering riser crosses (0.087 and 0.107 fF, about
5.2 fF in all).

.. list-table:: ``signoff run signoff/dial_trim.toml``, extracted
   :header-rows: 1

   * - Corner
     - One code's step (nA)
     - Handover charge, worst of dn and dp at both handovers (fC)
   * - tt
     - 17.23
     - 1.03
   * - ss_cold
     - 16.04
     - 0.86
   * - ss_hot
     - 16.29
     - 0.89
   * - ff_cold
     - 18.50
     - 1.18
   * - ff_hot
     - 18.90
     - 1.22

The schematic with its wire loads gave at most 0.84 fC (ff_hot), and 0.71 fC
without them, with the same step. The run took 0.7 CPU-minutes.

Clamp layout
------------

dial_clamp is drawn by ``layout/dial_clamp.tcl``. The switch (two fingers of 5
um) and the four diode units (ten fingers of 10 um each) sit in one row in a
p-tap ring on vref, drawn with the kit's guard-ring generator, inside a deep
n-well drawn with the kit's deep n-well procedure, whose n-well ring is tied
to vdd. inn is on the switch's shared inner strip, so the junction on the
summing node stays small. The reference, sense and driver NMOS (xnr, xns, xgn
and xgnp) stand in a column in the substrate with their body on vss, and the
four PMOS in a column beyond, at least 4.5 um from the deep n-well (nwell.7,
which the script checks). The cell measures 81.4 by 45.2 um, 3,679 um2
(``dial_clamp.area_um2``).

.. image:: dial_clamp.png
   :width: 200px

The extraction gives the isolated p-well its own net, the body of xsw and xd1
to xd4 on vref and that of the four substrate NMOS on vss. A copy of the
schematic with xns's body on vref failed LVS on that body, so LVS holds the
placement that S4 of the design review asks for. The kit's generator for the
nfet has no deep n-well option in this version.

The block's rows come from ``dial_clamp_vref``, with pbias from a diode of four
lvt units at 10 uA. clamp_vref_current is the current from vref with the
switch open, inn 4 mV above and below vref and vota at 0.085 V, averaged over
1 to 2 us of a transient, at the hot corners. Its limit, 100 nA, is the vref
pin's budget in power-down (pd_vref_current), where the clamp is closed.
clamp_closing is the time from a 20 ns fall of vota to vss until the clamp
sinks 2.3 uA with inn held 0.5 V above vref. Until it closes, 2.3 uA of excess
input charges inn's 22 pF by about 0.1 V/us, so within its 1 us limit inn stays
under the clamp's lowest level (0.21 V at ff_hot) and overload_recovery does
not move. Capacitance moves it: 50 fF more on the extracted sense node gave
0.187 to 0.214 us, and 50 fF on the switch gate 0.105 to 0.140 us.

.. list-table:: ``signoff run signoff/dial_clamp.toml``, extracted
   :header-rows: 1

   * - Corner
     - Current from vref (nA)
     - Closing time (us)
   * - tt
     - 3.1e-5
     - 0.107
   * - ss_cold
     - 3.1e-5
     - 0.122
   * - ss_hot
     - 7.1e-4
     - 0.112
   * - ff_cold
     - 3.1e-5
     - 0.099
   * - ff_hot
     - 7.1e-4
     - 0.095

The schematic with its wire loads gave 0.0024 nA at both hot corners and 0.059
to 0.074 us. The p-well to deep n-well junction (about 940 um2) is not in the
extraction. The kit's model of that junction gives about 0.6 pA at ss_hot,
small against the limit. The current is printed in nA with ``as_printed``,
because signoff took 0.0007 nA for a figure missing its unit's prefix. The first
drawing failed met2.2 (0.13 um) between the via2 on a 0.42 um PMOS's drain
track and that device's gate bar, which crossed the track, and each column's
tracks are now ordered with the gate's nearest the device. In the channel
with the clamp extracted, clamp_leakage read 0.73 pA at ff_hot against 2.36
pA on the schematic, and overload_recovery 92.15, 82.63 and 51.20 us at
ss_cold, ss_hot and ff_hot, against 92.15, 82.61 and 51.21 us (``signoff sim``
of ``clamp`` and ``overload`` with only the clamp's layout key added). The run
took 13 CPU-seconds.

Clock driver layout
-------------------

dial_clkdrv is drawn by ``layout/dial_clkdrv.tcl`` in two rows. The lower row
holds the input gates and the power-down cut, tap 0, and each delay stage
(inverter, resistor, MIM, inverter, resistor, MIM, inverter) followed by its
tap, with the cut's resistor folded into seven bars and its 22.4 um capacitor
at the right end. The upper row holds pair b's decode and, as its mirror
image, pair a's, so that the two pairs' wiring loads match. Each gate is a
column of its PMOS above its NMOS with the nets in a metal2 channel between
them. The tap outputs and cut rise through a zone of metal3 trunks on the
pairs' axis and run on metal4 lines 2.4 um apart, so both pairs are fed from
the middle. The script reads every device's size and nets from
ip/dial_clkdrv.spice through a table of gates, so the Makefile draws the cell
again when the schematic changes, and seven sizes changed in a copy still drew
clean. The cell measures 326.2 by 46.9 um, 15,303 um2 (``dial_clkdrv.area_um2``)
and draws in about 4 s.

.. image:: dial_clkdrv.png
   :width: 200px

The block's rows are the clkdrv bench's, on the driver alone with the switch
gates of dial_inpair as its loads: the phase delay within 3 to 10 ns and the
three overlap figures at zero, at every corner. ``signoff run
signoff/dial_clkdrv.toml`` took 2.5 CPU-minutes.

.. list-table:: ``signoff run signoff/dial_clkdrv.toml``, extracted
   :header-rows: 1

   * - Corner
     - td (ns)
     - Overlaps (ns)
   * - tt
     - 4.79 to 5.47
     - 0
   * - ss_cold
     - 7.33 to 8.65
     - 0
   * - ss_hot
     - 6.62 to 7.87
     - 0
   * - ff_cold
     - 3.32 to 3.79
     - 0
   * - ff_hot
     - 3.35 to 3.83
     - 0

The first extraction gave td from 3.24 to 11.99 ns and a precharge overlap of
0.23 ns at ff_cold. The tap outputs carried 58 to 100 fF with complementary
lines side by side coupling 30 fF, the decode's nets 13 to 30 fF against the
schematic's estimates of 1 to 2 fF, and each ramp about 12 fF of the MIM's
fringe. The tap outputs moved to metal4, fed from the central trunks (34 to 53
fF), and the sensors were placed beside their readers. The drawn decode then
waits longer for a precharge to be sensed off, which lengthens the step from
reset to steering that stage 1 sets and shortens the steering handover that
stage 2 sets, and at the fall of clk pair b leaves on a later tap output than
pair a, which adds about 1.3 ns to that handover at ss_cold. The three delay
stages are therefore no longer equal. Stage 1's resistors are 9.5 um and stage
2's 15.3 um, against 16.3 um in stage 3.

.. list-table:: Phase delay of the drawn driver against its delay resistors (ns)
   :header-rows: 1

   * - Resistors (stage 1 / 2 / 3)
     - ss_cold, most
     - ss_hot, most
     - ff_cold, least
   * - 16.3 / 16.3 / 16.3 um
     - 11.23
     - 10.34
     - 3.47
   * - 14 / 14 / 14 um
     - 10.37
     -
     - 3.00
   * - 9.5 / 15.3 / 16.3 um
     - 8.65
     - 7.87
     - 3.32

Under mismatch (10 samples in the channel at ss_cold, ss_hot and ff_cold),
stage 1 at 12 um reached 10.14 ns and at 11 um 10.29 ns at ss_cold, and stage 2
at 15.0 um gave a precharge overlap of 0.048 ns at ff_cold, sample 8. With
9.5 / 15.3 / 16.3 um td ran from 3.19 to 9.23 ns over those samples and every
overlap was zero. The driver's own power-down current at ff_hot is 24.3 nA
extracted against 27.7 nA on the schematic with its wire loads.

A run of the channel's clkdrv bench with 10 samples at tt and ff_hot, corners
where no mismatch row of the driver runs, gave a precharge overlap of 0.061 ns
at ff_hot, sample 8, on the bench's 5 ns low runt: the runt's end at tap 1
meets its start at tap 2, so pair b's tail turns off and on again while its
precharge starts. The nominal rows at ff_hot read zero. ``make runts``, which
sweeps every runt width at ss_hot_lowrc, ss_cold and ff_cold, was not run on
the drawn driver.

Offset-difference trim
----------------------

dial_trim sits inside dial_ota. A reference PMOS (pfet_01v8_lvt, w 1 um, l
2.95 um) on pbias feeds 68 nA into four NMOS diode units, and 31 sink units of
the same size (nfet_01v8, w 2 um, l 4 um) mirror it in groups of 1, 2, 4, 8 and
16 for trim0 to trim4. Each group reaches the node sum through an enable switch
on its trim pin, and two steering switches take sum from dn while pair a alone
conducts and from dp while pair b alone conducts, or the reverse with trim5
set. The decode makes the two steering gates from tail_a_n and tail_b_n with
two inverters and two NOR gates, and two transmission-gate multiplexers swap
them by the sign. The decode stays powered in power-down, so its devices are
at l 0.5 um (the multiplexers at l 0.15 um have no path from vdd to vss).

A unit sinks 17.2 nA at tt and 16.0 to 18.9 nA over the corners
(``dial_trim_step``, row trim_unit_step). The reference was first drawn at l 2
um and gave 26.6 nA a unit at tt, because a 1 um wide lvt device carries more
than its W/L share of a 20 um unit of the pbias diode. l 3.1 um gave 16.1 nA
and l 2.9 um 17.4 nA, so it is l 2.95 um. The step in the offset difference is
2 I/gm1, and gm1 and the bias current rise together at the fast corners, so the
step stays within 0.192 to 0.199 mV over the corners (row trim_step) against
the 0.192 mV that 17 nA gives at tt's gm1 of 0.177 mS.

The plan had the steering make-before-break, with both switches closed while
both pairs conduct. dn and dp sit 32 to 79 mV apart at the five corners (dp 0.47
to 0.60 V, dn 0.44 to 0.52 V in static operating points at zero and full scale
on the low range), and two closed switches of w 0.42 um join them through
about 10 kohm, which would pass several microamperes between them for a phase
delay at every handover. The steering is therefore break-before-make. For one
td at each handover sum is on neither node, and the enabled units draw their
charge from sum and their own drains, which the next node refills, so the
charge of a half period is unchanged. The enables sit beside the steering
switches, so the node that changes sides carries only seven drains. At code 0
it still carries its capacitance from dp's level to dn's at each handover,
which with the switches' gate charge is the block's second row,
trim_handover_charge.

The search at test is made once a part at 27 C and 1.8 V. It reads the offset
difference D at code 0 and at code 31 (trim5 clear), takes the step as the
difference over 31, and sets the code to -D0 over the step, rounded and
clipped to 31 of either sign. The ``trim`` bench does this for each corner and
sample in one ngspice process driven in pipe mode by ``bench/trim.py``, which
reads each D back and sends the next code, and then measures D with the found
code at the corner's own supply and temperature. Its deck is dial_ota with
dial_bias in unity feedback with static phase sources, whose only uses of vdd
are sources, so the script moves the supply with ``alter`` and the temperature
with ``option temp``. At ss_hot that gave pair a's offset at 27 C and 1.8 V as
1.45673 mV, exactly as a reload with ``alterparam vdd``, ``reset`` and ``option
temp`` did, and back at the corner the same 0.813054 mV as the corner's own
first operating point. A reload costs about 1.3 s of the 2 s that a run
takes. ``trim_ripple`` runs the same search on the whole channel, where a phase
change needs a reload because the clock level and the nodeset follow it, and
then the low range's ripple transient with the found code. The two are
separate benches because signoff runs a command at every corner and sample of
every row that reads it, and trim_residual's 150 runs of a transient would
take about 70 CPU-minutes. ``trim_step`` reads D at codes 0 and 31 at the
corner with no search.

The ``model`` bench measures the offsets of dial_ota at codes 0 and 31 in each
static phase, and the model takes the step, the code and the residual from
them, and the ripple that an offset difference leaves from the channel's
closed-loop gain from v_inp to out at the clock's odd harmonics. Its ripple for
each mV of offset difference agrees with the one that ``make transfer``
measured on the transistors:

.. list-table:: Ripple of the low range for each mV of offset difference (mV pp per mV)
   :header-rows: 1

   * - Corner
     - Model (``signoff sim signoff/dial.toml model --samples 0`` on commit e911b1c)
     - ``make transfer`` (the run in Offset difference and its limit)
   * - tt
     - 0.391
     - 0.382
   * - ss_cold
     - 0.304
     - 0.289
   * - ss_hot
     - 0.294
     - 0.274
   * - ff_cold
     - 0.537
     - 0.537
   * - ff_hot
     - 0.510
     - 0.497

In the ``.ci/run`` on a clean clone of commit 44e8355 the code found at 27 C
and 1.8 V left an offset difference of -0.173 to 0.240 mV (ss_cold, samples 22 and 25) over the 30 samples at the
five corners (trim_residual, at most 0.5 mV either way), against an untrimmed
offset difference at 27 C and 1.8 V of -3.24 to 2.35 mV (sigma 1.42 mV over the 150 runs) in dial_ota over the same
samples. The codes ran from -19 to 13 and none was clipped. The residual grows
away from 27 C and 1.8 V, because the step and the offset difference move with
temperature, most at ss_cold. The low range's ripple with the found code was at
most 0.596 mV pp (ff_cold, sample 8) against 1.467 mV pp untrimmed (ripple_low,
ff_cold, sample 5), and one code's step was 0.192 mV (ss_hot) to 0.199 mV
(ss_cold). The trimmed ripple is mostly the handover glitch, which the
channel's ripple with no mismatch shows. The sigma of the offset difference in
dial_ota (1.42 mV) is larger than the 1.05 mV of dial_inpair's own row, which
holds dp and dn at fixed voltages, so the mirror load and the second stage add
to it in the OTA. No run split that difference further.

The planted fault draws the dp steering switch's path for a set sign bit to
pair b's phase (tests/faults/trim_sign_path.patch, a patch of
layout/dial_trim.tcl). With trim5 set both switches then close while pair b
conducts and join dn to dp, so a part that needs a negative code ends far
from zero. On commit ce652de ``signoff sim signoff/dial.toml trim --corner tt
--samples 30`` with the patch applied gave trim_residual from -104.96 to 0.12
mV, 15 of 30 samples outside.

Channel with five drawn leaves
------------------------------

``signoff/dial.toml`` simulates dial_inpair, dial_stage2, dial_feedback,
dial_filter and dial_bias from their extractions, and dial_clkdrv and dial_clamp
from their schematics with estimated wire loads. At tt (``signoff sim
signoff/dial.toml bandwidth loop headroom model --corner tt``) the bandwidths
were 12.82 kHz and 115.3 kHz, against 13.38 kHz and 120.8 kHz with only the
input stage drawn, and the loop's crossover 525 to 542 kHz. Most of the loss is
the extracted coupling across cf (see Feedback network layout) and the filter's
lower pole. The model's noise agreed with the channel's within 0.07 dB.

In the ``.ci/run`` on a clean clone of commit d529b58 every row held, but the
worst ripple of the low range rose from 1.29 mV pp (ff_cold, sample 4, in the
0ab8cab run) to 1.63 mV pp (ff_cold, sample 13) against 3 mV. The ripple with no
mismatch fell at the same time, to 0.397 mV pp at tt and 0.482 mV pp at
ff_cold (``signoff sim signoff/dial.toml ripple --samples 0``), against 0.431
and 0.560 mV pp with only the input stage drawn, so the rise lies in the part
that mismatch makes. The extracted leaves put more devices in the netlist, and
the kit's draws follow the device order, so the same seeds most likely give the
pairs other offsets. No run separated that from the drawn leaves' capacitance.

Channel with every leaf drawn
-----------------------------

``signoff/dial.toml`` simulates all eight leaves from their extractions. With
the clock driver drawn, the low range's ripple with no mismatch at tt rose from
0.352 to 0.483 mV pp (``signoff sim signoff/dial.toml ripple --corner tt
--samples 0`` on commit 96a33f3, against the same with the driver's layout key
removed). The drawn driver's phase steps are unequal in a different way from
the schematic's (see Clock driver layout), and the handover glitch follows
them. The worst ripple under mismatch stays at 1.47 mV pp (ff_cold, sample 5)
against 3 mV in the ``.ci/run`` on a clean clone of commit 44e8355. A ripple
run of 24 us took about 70 CPU-seconds with the driver extracted against 59
with its schematic, both timed on a loaded machine, and ``make main`` on a
fresh clone took 10.7 minutes on one core while other runs shared the machine,
against 4.3 minutes with five leaves drawn.

Idle-pair leakage at fs and 105 C
---------------------------------

At the fs crossing and 105 C the reset switch of the idle pair carried 25.0 nA
at 1.98 V and 22.2 nA at 1.62 V, against 20 nA for idle_pair_leakage (``signoff
sim sweeps/crossings.toml headroom``, corners fs_hot_1v98 and fs_hot_1v62). The
NMOS mirror load of dial_ota needed 0.60 V on its diode node dn at 12 uA on the
slow NMOS, and the idle pair's drain junctions conducted from dn into their well
at vref. The mirror load is now nfet_01v8_lvt of the same size (w 48 um, l
4 um). dn fell to 0.486 V at fs_hot_1v98 and the leakage to 4.7 nA. dp is set by
the second stage, so the lvt mirror stays saturated, and it kept at least 0.33 V
of Vds - Vdsat at the five corners in that run (ff_hot the lowest). The phase
margin did not move (102.4 degrees on the low range at ff_hot, ``loop``), and it
is 102.4 degrees there in the ``.ci/run`` on a clean clone of commit 75bbec3.

.. list-table:: Idle-pair leakage and higher first-stage node, both ranges and levels (``headroom``)
   :header-rows: 1

   * - Corner
     - Leakage before
     - Leakage after
     - First-stage node after
   * - fs_hot_1v98
     - 25.0 nA
     - 4.7 nA
     - 0.534 V
   * - fs_hot_1v62
     - 22.2 nA
     - 4.2 nA
     - 0.531 V
   * - ss_hot
     - 12.5 nA
     - 2.5 nA
     - 0.517 V
   * - ff_hot
     - 7.4 nA
     - 0.64 nA
     - 0.486 V

A mirror load with four times the W*L (w 96 um, l 8 um) was tried first for its
lower 1/f noise. Its larger gate slowed dn, and the handover glitch at ff_cold
doubled (1.51 mV of ripple without mismatch against 0.70 mV, ``ripple``), with
2.85 mV at the worst of 20 samples. The lvt device of the original size already
cuts the load's noise by about half, so the larger mirror was dropped.

Second stage at full scale on both ranges
-----------------------------------------

At ff with high passives and 105 C, vota at full scale was 0.0848 V on the high
range and 0.0837 V on the low range, against 0.085 V for vota_floor, and the
``headroom`` bench ran only the high range. vota follows from rf at its highest
value there (1.21 times nominal), and the low range loses another 1.1 mV in its
force switch. The bench now runs both ranges at zero and full scale (300 nA and
3 uA), and prints ``stage2_sat_v``, which is vota less the model's vdsat of the
second-stage device. The row second_stage_saturation holds it at 0 V or more.

After the repairs vota at full scale was 0.0879 V (high range) and 0.0865 V (low
range) at ff_hot_highrc. The crossings run after the pair and interlock repairs
read 0.0867 V there, with a stage2_sat_v of 0.025 V. Note that the 3 mV gained
on vota is not margin of the second stage. The lvt mirror changed the first
stage's drain balance (dn then sat about 40 mV under dp instead of 84 mV above
it at that corner), which moved the systematic offset at inn from 1.9 mV under
vref to 0.9 mV above it there. Pair mismatch of the same order can take it back.
At a Vds of 2.7 UT the second stage's own gain gm/gds is about 8 there, so the
weak-inversion floor, not the model's vdsat, limits the stage. The lowest
stage2_sat_v at the five corners is 0.036 V (ss_hot) in the ``.ci/run`` on a
clean clone of commit 75bbec3.

Supply rejection of the follower
--------------------------------

psrr_high was 33.8 dB at ss_cold against 30 dB (``psrr``). The follower's
current source (eight lvt units of w 20 um, l 1 um) set it with its output
conductance against the follower's gm, and the budget of the architecture
(section Budgets) gives 39.4 dB at twice the length. The units are now 4 um long
and 80 um wide, which keeps the W/L of the pbias diode. In that run the follower
current stayed near its design value (18.2 uA at tt and ss_cold, 19.4 uA at
ff_hot), and at ss_cold the source had 1.39 uS of output conductance against
0.287 mS of follower gm, with 0.520 V of Vsd (follower_source_headroom, at least
0.3 V, and 0.520 V at ss_cold in the ``.ci/run`` on a clean clone of commit
75bbec3). No cascode was needed.

.. list-table:: Supply rejection at 100 kHz, worst of phases and levels (``psrr``)
   :header-rows: 1

   * - Corner
     - psrr_high before
     - psrr_high after
     - psrr_low before
     - psrr_low after
   * - tt
     - 34.9 dB
     - 44.7 dB
     - 35.1 dB
     - 45.7 dB
   * - ss_cold
     - 33.8 dB
     - 43.6 dB
     - 34.1 dB
     - 44.6 dB
   * - ss_hot
     - 34.5 dB
     - 43.5 dB
     - 34.7 dB
     - 44.4 dB
   * - ff_cold
     - 35.6 dB
     - 46.0 dB
     - 35.6 dB
     - 46.7 dB
   * - ff_hot
     - 35.8 dB
     - 45.6 dB
     - 35.9 dB
     - 46.5 dB

The rows psrr_high_margin and psrr_low_margin hold both figures at 40 dB. The
longer follower (see below) costs about 1 dB against a follower of l 1 um.

Noise of the bias mirror and the output path
--------------------------------------------

The first cut gave 21.9 pA at tt and 23.9 pA at ff_hot (``noise``). The bias
NMOS mirror reached the output through pbias and the follower source, outside
the loop, and its share is 1/f. A low-pass on the follower source's gate would
need a corner near 100 Hz, which breaks the settling of the ``main`` bench, so
none is used. The noise is cut where it is made: the mirror devices of dial_bias
went from w 16 um, l 4 um to w 64 um, l 16 um, the OTA mirror load is lvt (see
above), and the follower went from w 25 um, l 1 um to w 50 um, l 2 um.

Four times the W*L in dial_bias (w 32 um, l 8 um) gave 17.0 pA at tt but 19.4 pA
at ff_hot together with the larger OTA load, so the length was doubled again.
The longer mirror then left its own Vds - Vdsat at 22 mV at ff_hot, because its
Vds is its Vgs plus the drop across the cascode bias resistor less the cascode's
Vgs. A wider mirror (w 128 um) lowered Vgs and Vds together and gained nothing.
The bias resistor was raised from 25 kohm to 35 kohm, which gave the mirror
96 mV of margin at ff_hot and left the ibias pin 0.539 V below vdd at ss_cold
(ibias_pin_margin, at least 0.4 V), as it is in the ``.ci/run`` on a clean clone
of commit 75bbec3. Once the OTA load had returned to its original size (19.2 pA
at ff_hot), the longer follower took the figure to 19.0 pA there.

.. list-table:: Input noise, 1 Hz to 10 kHz, high range (``noise``)
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 21.9 pA
     - 16.5 pA
   * - ss_cold
     - 20.3 pA
     - 15.1 pA
   * - ss_hot
     - 20.8 pA
     - 16.6 pA
   * - ff_cold
     - 23.7 pA
     - 17.3 pA
   * - ff_hot
     - 23.9 pA
     - 19.0 pA

The row noise_high_margin holds the figure at 20 pA. The split below comes from
a copy of the ``noise`` bench, kept outside the sign-off configuration, that runs
the same .noise with a summary for each generator (``noise v(out) isen dec 20 1
10k 1``) through ``signoff sim`` at the corner, with the pairs still at l 0.35 um.
Both static phases gave the same total, so phase 0 is shown. Shares are of the
output noise power.

.. list-table:: Noise by device after the repair
   :header-rows: 1

   * - Source
     - tt
     - ff_hot (worst)
   * - rf, thermal
     - 62% (13.0 pA)
     - 65% (15.3 pA)
   * - input pairs
     - 11% (5.4 pA)
     - 9.0% (5.7 pA)
   * - OTA mirror load
     - 9.2% (5.0 pA)
     - 8.2% (5.4 pA)
   * - r_filt, thermal
     - 7.3% (4.5 pA)
     - 7.3% (5.1 pA)
   * - bias NMOS mirror
     - 4.9% (3.6 pA)
     - 4.9% (4.2 pA)
   * - pbias diode
     - 4.7% (3.6 pA)
     - 4.2% (3.9 pA)
   * - follower
     - 1.0% (1.6 pA)
     - 1.0% (1.9 pA)
   * - follower source
     - 0.3% (1.0 pA)
     - 0.4% (1.2 pA)
   * - total
     - 16.5 pA
     - 19.0 pA

Before the repair the same split at ff_hot gave rf 41%, bias NMOS mirror 25%
(12.1 pA), OTA mirror load 17% (9.9 pA), input pairs 5.7% and follower 2.1%
(3.5 pA). Thermal noise of rf took two thirds at every corner. About half of
the bias mirror's remaining share is its channel thermal noise, which more W*L
does not remove. With the pairs at l 0.3 um the total is 16.5 pA at tt and
19.0 pA at ff_hot in the ``.ci/run`` on a clean clone of commit 75bbec3.

Crossings
---------

``make crossings`` runs the main bench and the short benches of every block
(headroom, clkdrv, feedback, handover, ratio, bandwidth, loop, noise, psrr,
ripple and overload)
once at 14 crossings that the five sign-off corners do not reach, with two
mismatch samples for the rows that have samples. The corners are in
sweeps/crossings.toml, which CI does not run: ff at 105 C and 1.62 V, ss at 0 C
and 1.98 V, ss with low passives and ff with high passives at both
temperatures, sf and fs at 105 C at both supplies, and sf and fs with high
passives at 0 and 105 C (1.62 V). The main bench was added after its settling
repair (see Settling of the main bench). The first two runs below were made
without it, and the last one with it.

The first run, after the repairs above with dial_inpair extracted (19.6 min of
wall time and 150 CPU-minutes on 8 cores), missed two rows: pair_vsg at 0.904 V
(sf_cold_highrc) and reset_steering_overlap_mismatch at 0.078 ns (ss_hot_lowrc,
sample 2). Every other row was met. The two repairs follow, and then the table
of the run that was made after both (19.4 min of wall time and 150
CPU-minutes), which meets every row.

Pair source-gate voltage at the slow PMOS skew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first crossings run read pair_vsg at 0.904 V against 0.9 V at sf with high
passives, 0 C and 1.62 V (``signoff sim sweeps/crossings.toml headroom --corner
sf_cold_highrc``). In the kit's sf skew the threshold parameter of pfet_01v8
moves by -0.037 V against -0.010 V in ss, so the pairs' slowest corner is sf and
not ss_cold, where the whole sign-off run before it read 0.874 V. The tail kept
0.26 V of Vsd there, so nothing else failed, but the pairs had no margin left.

The pair units, their dummies and the replica went from l 0.35 um to l 0.3 um at
the same width, which is below the 0.35 to 0.5 um that the architecture gives
for the pairs. The same bench then read 0.878 V on the schematic of the input
stage and 0.877 V with it extracted (crossings run below). At ss_cold the pair
needs 0.847 V in the ``.ci/run`` on a clean clone of commit 75bbec3. Each unit's
gate area falls from 70 to 60 um2, the pairs' 1/f noise rises by the same ratio,
and ``signoff run signoff/dial_inpair.toml`` gives a pair offset difference of
sigma 1.05 mV over 30 samples at each corner, at worst 2.51 mV (ss_cold, sample
9), against 1.01 mV and 2.10 mV before and the row's 4.2 mV. The layout keeps
its outline (14,533 um2), its DRC and its LVS match. Wider units would have
bought 21 mV only for twice the gate area on inn, and a smaller tail current
would have cost the first stage's gm.

Interlock against a runt as long as a phase delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first crossings run read reset_steering_overlap_mismatch at 0.078 ns at ss
with low passives and 105 C, sample 2. A copy of that run's deck with the
switch gates written out placed it at the clkdrv bench's 5 ns low runt. The
runt's end reached tap 0 just as its start reached tap 1, so pair a's reset
request (taps 0 and 3) and its steering request came within about 0.1 ns of
each other. Each gate waits for the other's output to be sensed off, but both
started before either was sensed on: the tail sensor, a pfet_01v8 of threshold
near 0.5 V, read the steering switch as on only once tail_a_n was well below
1.1 V, and by then the reset had passed 0.25 vdd. The two then fought for about
0.3 ns, the reset won, and for 78 ps both read as conducting by the bench's
thresholds (reset gate above 0.25 vdd, steering gate below 0.75 vdd).

``make runts`` (sweeps/runts.toml, bench/clkdrv_runts.sp) repeats the case for
one runt of each polarity at every width from 3 to 11.95 ns in 0.05 ns steps,
with two mismatch samples, because the bench's four runt widths only meet the
race where a sample's delay happens to match one of them. Each run takes ten
widths. The first two rows of the table below were made with an earlier form of
the bench that took one width a run, from 3 to 12 ns; on the earlier circuit
the present form gives the same figures for the widths 5.5 to 5.95 ns, the only
ones run both ways.

The sweep's first run was judged "not measured": it printed only the overlap,
which was zero in both samples, so nothing showed that mismatch acted. The
bench now also prints the steering delay after the normal clk fall.

.. list-table:: Runt sweep, reset and steering of one pair conducting together
   :header-rows: 1

   * - Circuit
     - Corners
     - Cases with overlap (width and sample)
     - Worst
   * - before (a checkout of the earlier commit with the sweep's two files
       copied in)
     - ss_hot_lowrc
     - 6 of 362
     - 0.083 ns at 5.9 ns, sample 1
   * - attempt 1: tail sensors on pfet_01v8_lvt (w 2 um, l 0.35 um)
     - ss_hot_lowrc
     - 2 of 362
     - 0.057 ns at 6.0 ns, sample 2
   * - attempt 2: also the reset pull-up stacks at w 1 um in place of 3 um
     - ss_hot_lowrc, ss_cold, ff_cold
     - 0 of 1080
     - 0 ns

Attempt 1 read zero on the clkdrv bench at the failing sample, but the sweep
still found the race. A trace of the 6.0 ns case showed the lvt sensor's output
reaching only 0.19 V while tail_b_n dipped to 1.0 V: it drives four gates and is
slower than the reset's rise. Attempt 2 weakens the four series PMOS that pull
each reset gate up to a third of their width, so the reset rises more slowly and
the sensor pulls it back before it reaches 0.25 vdd. The reset's turn-off
(four NMOS in parallel) is unchanged, so break-before-make at the normal edges
keeps its order. td at the five corners ran from 3.38 to 9.36 ns
(``clkdrv``) after the change, against 3.47 to 9.34 ns before. The precharge
overlap was zero in all three sweeps. The sweep of the last row took 788 s of
wall time and 100 CPU-minutes on 8 cores. The three overlap rows with samples now also run
at ss_hot.

Run after both repairs
~~~~~~~~~~~~~~~~~~~~~~

The run after both repairs, with dial_inpair extracted, met every row.
Its tightest figures were vota_floor at 0.0867 V against 0.085 V and
second_stage_saturation at 0.025 V (ff_hot_highrc), noise at 19.4 pA against
the 20 pA margin row (ss_hot_lowrc), overload recovery at 90.6 us
(fs_cold_highrc), and bandwidth at 9.84 and 88.3 kHz (ff_hot_highrc). Against
the first run, pair_vsg fell from 0.904 V to 0.877 V, the idle-pair leakage at
fs_hot_1v98 rose from 0.59 nA to 1.45 nA (at most 20 nA), and the noise moved by
0.02 pA.

Run with every leaf drawn
~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` on commit 96a33f3, with every leaf extracted and the trim
benches added, now runs the benches whose rows have samples at two samples and
the others at the nominal point alone, because ``--samples 2`` had also run
main and overload at their samples, which set no row (most of the 341
CPU-minutes of the run before). It took 441 CPU-minutes (26324 s user, 137 s
system) and 2 h 8 min of wall time. That run shared the machine with a whole
``.ci/run`` for most of its time, and was stopped for about 20 minutes so that
the ``.ci/run`` could finish. The stop let the main bench at sf_hot_1v98 reach
signoff's time-out of 30 minutes, so that corner was run again alone
(``signoff sim sweeps/crossings.toml main --corner sf_hot_1v98``), which gave
a gain error of 3.84%. Its time does not say what the sweep takes on an idle machine. The
table is the two runs' spec/table.md with the row names, and the main rows
come from the run logs of all 14 corners.

.. list-table:: Worst over the 14 crossing corners, every leaf drawn
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - main_typical
     - at most 7 %
     - 19.9951
     - ff_hot_highrc
     - missed
   * - main_corners
     - at most 25 %
     - 19.9951
     - ff_hot_highrc
     - met
   * - range_ratio
     - at least 9.9, at most 10.1
     - 9.9474
     - ss_cold_lowrc sample 2
     - met
   * - bandwidth_high
     - at least 8 kHz
     - 9.4753
     - ff_hot_highrc
     - met
   * - bandwidth_low
     - at least 80 kHz
     - 84.765
     - ff_hot_highrc
     - met
   * - phase_margin_high
     - at least 50 deg
     - 103.92
     - ss_hot_lowrc
     - met
   * - phase_margin_low
     - at least 50 deg
     - 96.861
     - ss_hot_lowrc
     - met
   * - noise_high
     - at most 50 pA rms
     - 19.437
     - ss_hot_lowrc
     - met
   * - psrr_high
     - at least 30 dB
     - 42.657
     - sf_cold_highrc
     - met
   * - psrr_low
     - at least 30 dB
     - 43.764
     - sf_cold_highrc
     - met
   * - ripple_low
     - at most 3 mV pp
     - 0.92941
     - ss_cold_lowrc sample 2
     - met
   * - pair_vsg
     - at most 0.9 V
     - 0.87673
     - sf_cold_highrc
     - met
   * - steering_drop
     - at most 30 mV
     - 12.54
     - sf_hot_1v98
     - met
   * - tail_headroom
     - at least 0.15 V
     - 0.28752
     - sf_cold_highrc
     - met
   * - first_stage_nodes
     - at most 0.7 V
     - 0.6133
     - fs_cold_highrc
     - met
   * - idle_pair_leakage
     - at most 20 nA
     - 1.4648
     - fs_hot_1v98
     - met
   * - ibias_pin_margin
     - at least 0.4 V
     - 0.52059
     - fs_cold_highrc
     - met
   * - follower_source_headroom
     - at least 0.3 V
     - 0.46555
     - sf_cold_highrc
     - met
   * - vota_floor
     - at least 0.085 V
     - 0.08669
     - ff_hot_highrc
     - met
   * - second_stage_saturation
     - at least 0 V
     - 0.025321
     - ff_hot_highrc
     - met
   * - reset_steering_overlap
     - at most 0 ns
     - 0
     - ff_hot_1v62
     - met
   * - precharge_overlap
     - at most 0 ns
     - 0
     - ff_hot_1v62
     - met
   * - tail_open
     - at most 0 ns
     - 0
     - ff_hot_1v62
     - met
   * - phase_delay
     - at least 3, at most 10 ns
     - 3.8414
     - ff_hot_1v62
     - met
   * - handover_dead_time
     - at most 0 ns
     - 0
     - ff_hot_1v62
     - met
   * - range_change_open
     - at most 0 ns
     - 0
     - ff_hot_1v62
     - met
   * - overload_recovery
     - at most 100 us
     - 94.161
     - fs_cold_highrc
     - met
   * - phase_delay_mismatch
     - at least 3, at most 10 ns
     - 3.7122
     - ff_hot_1v62 sample 2
     - met
   * - reset_steering_overlap_mismatch
     - at most 0 ns
     - 0
     - ff_hot_1v62 sample 1
     - met
   * - precharge_overlap_mismatch
     - at most 0 ns
     - 0
     - ff_hot_1v62 sample 1
     - met
   * - tail_open_mismatch
     - at most 0 ns
     - 0
     - ff_hot_1v62 sample 1
     - met
   * - handover_dead_time_mismatch
     - at most 0 ns
     - 0
     - ff_hot_1v62 sample 1
     - met
   * - rf_high
     - at least 750, at most 1250 kohm
     - 1210.8
     - ff_hot_highrc
     - met
   * - rf_low
     - at least 75, at most 125 kohm
     - 121.08
     - ff_hot_highrc
     - met
   * - psrr_high_margin
     - at least 40 dB
     - 42.657
     - sf_cold_highrc
     - met
   * - psrr_low_margin
     - at least 40 dB
     - 43.764
     - sf_cold_highrc
     - met
   * - noise_high_margin
     - at most 20 pA rms
     - 19.437
     - ss_hot_lowrc
     - met
   * - trim_residual
     - at least -0.5, at most 0.5 mV
     - 0.06697
     - ff_hot_1v62 sample 2
     - met
   * - trimmed_ripple
     - at most 1 mV pp
     - 0.76559
     - ss_cold_lowrc sample 1
     - met
   * - trim_step
     - at least 0.144, at most 0.24 mV
     - 0.20616
     - ff_hot_1v62
     - met

main_typical is a row at tt alone, because the kit's nominal resistor holds
only there, and ``signoff sim --corner`` judges it at every crossing named,
where the resistor sits at the ends of its spread. main_corners, the same
figure against the spread, was met. Every other row was met.

Against the run with five leaves drawn, the bandwidths stayed at 9.48 and
84.8 kHz (ff_hot_highrc), the supply rejection at 42.66 and 43.76 dB
(sf_cold_highrc), the noise at 19.44 pA (ss_hot_lowrc) and the overload
recovery at 94.2 us (fs_cold_highrc). The phase delay under mismatch now lies
between 3.71 and 8.55 ns at the crossings. The worst ripple read 0.929 mV pp
(ss_cold_lowrc, sample 2) against 1.412 mV pp (ss_cold_lowrc, sample 1)
before. The kit's draws follow the device order, and the extracted leaves put
other devices in the netlist, so the same seeds give other samples and the two
figures are not a like-for-like comparison. With the trim the ripple is at
most 0.766 mV pp (ss_cold_lowrc, sample 1). The trim's residual stays
within 0.067 mV and its step within 0.185 to 0.206 mV at every crossing.

Noise model
-----------

model/dial_model.py is fed by the ``model`` bench (``model/bench.py``), which
runs one deck for each block at the corner: dial_bias (pbias, its noise and its
supply transfer), dial_feedback (rf and the force switch from an operating point
with 10 mV across the network, cf and the shunt capacitance at inn from an .ac
run), dial_ota with dial_inpair extracted (offset, tail current and steering
switch resistance, loaded gain, supply and pbias transfers, input admittance and
input-referred noise, in each static phase) and dial_filter (transfers from
vsense, vdd and pbias, output noise). The OTA is held at its operating point by
1 Gohm from vota to inn and 1 F from inn to a source, so its loop is open above
a millihertz. pbias is an ideal source at the bias deck's level in the OTA and
filter decks, so that the bias block's noise enters the model once, through
both of its paths. A last deck simulates the whole channel, as the ``noise``,
``bandwidth`` and ``psrr`` benches do, for comparison. The model integrates its
density with a power-law rule between the points of the same grid. That rule
is not exactly ngspice's: the channel's own summed density, integrated the
model's way, gives 16.43 pA at tt against the 16.54 pA that ngspice prints
(``make datasheet`` on commit 4261e97), so most of the 0.06 dB of
model_agreement at tt comes from the integration and not from the model.

Failures met while the bench was built:

- The OTA deck set the phase levels with behavioural sources written as
  ``v = {1-phase}*v(vdd)``. The parameter is substituted as text, so the
  expression read 1 - 0*v(vdd) and gave 1 V in place of vdd. The two phases
  then showed steering switch resistances of 460 and 204 ohm at ff_hot, where
  the whole channel showed equal drops. The expressions are now in
  parentheses, and both phases give the same figures.
- The .noise vectors of devices inside subcircuits are named like
  ``onoise.m.xota.xin.x2.msky130_fd_pr__pfet_01v8.1overf``, which a control
  block cannot read in an expression. The OTA deck writes the whole spectral
  plot as an ASCII rawfile and the bench sums the pair devices' 1/f and thermal
  parts in Python. Those vectors exist only when .noise is given its points per
  summary.
- ``wrdata`` right after .noise writes the integrated plot. The decks select
  the spectral plot first.
- The first tests of the densities compared values near 1e-17 with
  ``pytest.approx``, whose default absolute tolerance of 1e-12 passes any such
  pair. Ten deliberate mutations of the model (a factor of 2 on either side of
  the folding sum, the sign of the OTA gain, 2kT in place of 4kT, the duty
  weight, the integration rule, the plateau term, the worst pick and the loop
  gain) were applied to a copy one at a time. The first of them passed every
  test. The tests now compare with no absolute tolerance and catch all ten.

.. list-table:: Model against the channel's own .noise, .ci/run on a clean clone of commit 75bbec3
   :header-rows: 1

   * - Corner
     - Channel (pA)
     - Model (pA)
     - Difference (dB)
     - Switched estimate (pA)
   * - tt
     - 16.54
     - 16.42
     - 0.064
     - 16.00
   * - ss_cold
     - 15.14
     - 14.97
     - 0.093
     - 14.58
   * - ss_hot
     - 16.66
     - 16.46
     - 0.109
     - 16.16
   * - ff_cold
     - 17.37
     - 17.29
     - 0.039
     - 16.78
   * - ff_hot
     - 18.98
     - 18.87
     - 0.048
     - 18.48

The model is low by 0.04 to 0.11 dB at every corner, against the 1 dB of
model_agreement. The parts that it leaves out (the clamp and the wire load at
inn, the reference's source resistance, the sense gate) were estimated by hand
at below 1% each and were not simulated apart. Its supply rejection is 0.2 to
0.9 dB below the channel's. The bias deck loads pbias with nothing, while the
channel's pbias carries the gates of its loads, and no run separated that
difference from the others.

The switched estimate folds the pairs' static density at the odd harmonics of
1 MHz, halves the pairs' 1/f noise by the gating, and adds 4kT times the
steering switch's on-resistance (280 to 550 ohm) to the plateau, with a cycling
factor of 1. It is 2 to 3% below the model's static figure, because the pairs make about
a tenth of the noise power and rf two thirds. A lower cycling factor would move
it little for the same reason. noise_switched_stretch (at most 35 pA) is met
with that margin.

Planted fault that moves the model
----------------------------------

tests/faults/inpair_unit_at_old_length.patch leaves one unit on the inp side of
pair a at the pairs' former length of 0.35 um, in the schematic and in the
layout alike, so LVS still matches. The layout script draws every unit with
one length, so the patch gives that unit its own entry. With the patch the
nominal offset difference reads -14.3 mV at tt, -12.4 mV at ss_cold, -14.5 mV
at ss_hot, -14.9 mV at ff_cold and -17.1 mV at ff_hot (``inpair_offset``,
extracted), against 0.000 mV without it. The ``model`` bench, run once on a
patched copy at tt, moved the model's offset difference from 0 to 14.41 mV
(the channel's own 14.41 mV) and its noise from 16.42 to 16.43 pA.

The row pair_offset_difference catches the fault at every sample. Its bench
swept inp over 0.43 to 0.47 V in 0.1 mV steps. A step of 1 mV gives the same
offsets to four digits on five samples at ss_cold, and ngspice alone took
0.92 s in place of 2.4 s for one run at tt, so the sweep was coarsened. The first CI run after that
(commit 10a28ac) missed the fault: at ff_hot sample 7 pair a's offset lay
beyond -20 mV, the sweep found no crossing and the run gave no value, so the
row never went from pass to fail. The sweep now spans 0.4 to 0.5 V in 1 mV steps, and the
patched copy reads all eight samples tried at ff_hot (-14.9 to -18.2 mV).

Netlist rule check
------------------

tools/check_netlists.py was cut from 500 to 207 lines. It keeps the rules that
the circuits need: kit devices and own subcircuits only, no m= on any instance,
w, l and junction areas on every MOSFET, and plain capacitors only
in a subcircuit's wire-load group, each at most 1 pF to one of its nodes, with
an unreadable or unparsed file failing. The control-card, naming, passive-size
and include rules went with their cases. It no longer flags other dot cards
or an instance with the wrong node count, which ngspice rejects when a bench
runs. The first cut also let m= pass on a kit device, although copies made with
m= share one mismatch draw there too, so the rule again covers every instance.

Power-down
----------

pd high turns the channel off. dial_bias buffers pd (pd_buf and pd_buf_n, l
0.5 um, because they stay powered), takes ibias to vss, holds the mirror gate
at vss and pulls pbias to vdd. dial_stage2, split out of dial_ota, holds vota
at vref and dp at vss. dial_clamp closes its switch through a NAND of its
sense and pd_n, dial_filter pulls out to vss, and the clock driver reads
power-down as a clock stopped low (see Logic in power-down).

Leakage of the lvt current sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With pbias at vdd an lvt PMOS is not off. A unit of w 20 um and l 1 um with
the supply across it leaks 55 nA at ff_hot (0.089 nA at tt), and a follower
source unit of w 80 um and l 4 um leaks 31 nA (single devices through
``signoff sim`` at each corner). The first power-down netlist gave 4.44 uA at
ff_hot on the ``powerdown`` bench, and with the logic's PMOS at l 0.25 um
still 1.60 uA. The second stage's load (eight units) would have sent 440 nA
through the vota switch into vref and the follower's source (eight units)
250 nA through the out pull-down. Each now feeds its node through a switch
on the drain side that opens in power-down: a transmission gate between the
load and vota (vota lies between 0.085 and 0.5 V, so the NMOS carries it)
and a PMOS between the follower's source and out. On the drain side neither
costs headroom that a row sees. The tail (through the steered pair a into
dp and dn) and the replica's sources (through the replica to vss) still leak
about 350 and 90 nA at ff_hot, which fits the 1 uA row, so the drawn input
stage was left as it is.

The follower's switch was first a transmission gate. Its NMOS, with its gate
on pd_buf_n and so on vdd, took psrr_high at tt from 45.3 dB (PMOS alone) to
42.7 dB (``psrr``, tt). The switch is a PMOS alone (w 40 um, l 0.25 um),
which conducts because out sits near 1 V.

Power-down cases
~~~~~~~~~~~~~~~~

``make pd-cases`` (sweeps/powerdown.toml, bench/pd_cases.sp) runs three
cases on the high range at the five corners. A pd pulse of 20 us in the
middle of a 100 us overload of 3 uA, with the clock running: the output
returns to its level before the overload. A pd pulse of 20 us with the clock
stopped low and then high, at 30% of full scale: the output returns to its
level before the pulse. And 3 uA on the high range in power-down, clock
running: the peaks of inn, of the branch nodes fh and fl and of each pair's
gate-to-well voltage. The figures below come from that sweep through
``signoff sim`` at the five corners on the netlists of commit 2870e18 (the
clock levels, printed since, were read at tt on commit b4a433e: 0 V and
1.8 V). Every node stayed between the rails, no pair gate came more than
0.39 V from its well, and the channel returned to normal operation in every
case.

.. list-table:: Power-down cases, high range
   :header-rows: 1

   * - Corner
     - Return after overload (mV)
     - Return, clock stopped low and high (mV)
     - inn, 3 uA in power-down (V)
     - fl and fh (V)
     - Gate to well, pair a and pair b (V)
   * - tt
     - 0.12
     - 0.019 and 0.019
     - 0.780
     - 0.780 and 0.450
     - -0.066 and 0.330
   * - ss_cold
     - 0.036
     - 0.080 and 0.080
     - 0.836
     - 0.836 and 0.451
     - -0.104 and 0.386
   * - ss_hot
     - 0.14
     - 0.062 and 0.062
     - 0.719
     - 0.719 and 0.451
     - 0.001 and 0.269
   * - ff_cold
     - 0.083
     - 0.002 and 0.002
     - 0.785
     - 0.785 and 0.450
     - -0.116 and 0.335
   * - ff_hot
     - 0.066
     - 0.001 and 0.001
     - 0.668
     - 0.668 and 0.450
     - -0.161 and 0.218

With 3 uA in power-down the clamp holds inn 0.22 to 0.39 V above vref. The
open low-range branch fl follows inn, because no current flows in rf_low,
and fh sits at vota, held at vref. The clamp closed in power-down is what
keeps inn there: without it, the plan estimated 2.2 V on inn.

Logic in power-down
-------------------

The clock driver and the range decoder stay powered in power-down, to hold the
phases and the range. An off pfet_01v8 of w 1 um at l 0.15 um with the whole
supply across it leaks 106.8 nA at ff_hot, 1.0 nA at ff_cold, 2.3 nA at ss_hot
and 0.32 nA at tt. At ff_hot the same device leaks 0.42 nA at l 0.2 um,
0.013 nA at l 0.25 um and 0.004 nA at l 0.3 um and beyond, two of them in
series at l 0.15 um and w 2 um leak 4.7 nA, and nfet_01v8 at l 0.15 um leaks
0.10 nA. The lvt tail sensor of the clock driver (w 2 um, l 0.35 um) leaks
1148 nA, and 146 nA at l 0.5 um. These figures come from a deck of single
devices run with ``signoff sim`` at each corner, which is not kept. The
channel's row in power-down is at most 1 uA at every corner, and the analog
blocks take about 0.6 uA of it at ff_hot, so the clock driver is held to
0.2 uA and the range decoder with its gate drivers to 0.05 uA.

Power-down state of the clock driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first gate of dial_clkdrv was a NOR of clk and pd. Forcing the inverted
clock low is the state of a clock stopped high, so power-down steered pair b
and held pair a at vref, the opposite of the phase table's clock stopped low.
A transient at tt with pd high read rst_a at 1.8 V and tail_b_n at 0 V. The
first gate is now a NAND of clk and the inverted pd, with the pd_n NMOS at the
output, so that a clock that keeps running in power-down toggles only the clk
devices and draws no current from vdd. The clkdrv bench now checks the state
(below), and on the earlier netlist it prints no interlock figures.

Clock driver
~~~~~~~~~~~~

Every PMOS that is off in power-down with the supply across it was lengthened,
put behind a series device that opens in power-down, or left in a stack.

.. list-table:: Power-down leakage paths of dial_clkdrv
   :header-rows: 1

   * - Devices
     - Off in power-down
     - Change
   * - delay chain and taps (xin2, xs1 to xs3, xt0 to xt3)
     - xin2, xs1b, xs2a, xs2c, xs3b, xt0b, xt1a, xt2b, xt3a (15.2 um)
     - every PMOS of the chain and taps at l 0.25 um and 1.7 times the width,
       so that both readers of a stage keep matching thresholds
   * - tail sensors, precharge sensors, steering drivers
     - the lvt tail sensor of pair b, both precharge sensors, pair a's
       steering driver
     - a series pfet_01v8 at l 0.25 um on the pull-up, opened by cut. The
       tail sensor of pair a and the steering driver of pair b carry the same
       device held on, so that both pairs match
   * - pd inverter, cut gate
     - one PMOS each
     - l 0.5 um, since neither is timed
   * - reset, steering and precharge stacks
     - two or three in series
     - none, the stack leaks under 5 nA

Lengthening cannot save the lvt tail sensor, which must read the steering
switch on within about 0.4 V of vdd for the interlock's race fix (see the
interlock against a runt as long as a phase delay). The signal cut therefore
opens its pull-up in power-down. Cut is the AND of pd and a copy of pd delayed
by 100 kohm of res_high_po into 1 pF of MIM. It rises 45 ns (ff_cold) to 94 ns
(ss_cold) after pd, once the delay chain has flushed whatever edge or runt pd
made, and falls 1.3 to 2.4 ns after pd falls, before the first clock edge
reaches the decode. A cut without the delay would blind the sensors of pair b
while a runt made by the pd edge could still steer it.

The reset pull-ups, the tail sensors and their loads are otherwise unchanged,
so the ratio on which the race fix rests is kept, apart from the series
device in each tail sensor's pull-up.

With the delay resistors unchanged, the longer chain PMOS slowed each delay
stage from 8.2 to 9.5 ns at ss_cold and from 3.8 to 4.3 ns at ff_cold, through
the heavier gates on the chain nodes. A dc sweep of one reader moved its
threshold by only 4% of vdd. Each rc half-delay went from
20 um (about 21 kohm) to 16.3 um (about 17 kohm) of res_high_po to bring td
back inside its row.

The clkdrv bench checks power-down at several phases of clk. pd is driven
through 10 kohm with 5 ns edges and is raised and lowered while clk is stopped
high, raised 3 ns after a rise and lowered 3 ns before a fall, raised while clk
is low and lowered 3 ns before a rise, and raised within a 10 ns runt and
lowered 3 ns after a rise. The interlock rows cover the whole run. tail_open
covers the normal periods and every power-down edge except the one within the
runt. A runt can open the tail because its request ends before the next tap
takes over. On the earlier netlist the clkdrv bench's eight clk runts opened it
for 4.6 ns (ff_hot) to 11.7 ns (ss_cold) in all, which the row has always left
out, and a pd edge within a runt only shortens the runt. With that edge
included the row read 1.42 ns at ff_cold and 1.18 ns at ff_hot. The bench reads
the six outputs one whole period into the long power-down and prints the
largest distance from the clock-stopped-low levels as pd_state_mv. Above 10%
of vdd it prints no interlock figures, so the rows fail. It also prints the
driver's vdd current averaged over that period with clk running, as
pd_idd_na. That figure has no row of its own, because the power-down rows
belong to the channel.

.. list-table:: Clock driver, ``signoff sim signoff/dial.toml clkdrv``
   :header-rows: 1

   * - Corner
     - pd_idd_na, first netlist
     - pd_idd_na, NAND gate only
     - pd_idd_na, now
     - td, first netlist (ns)
     - td, now (ns)
     - idd_ua clocked, first / now
   * - tt
     - 16.1
     - 14.5
     - 2.45
     - 4.74 to 6.19
     - 4.87 to 6.03
     - 3.26 / 3.20
   * - ss_cold
     - 2.56
     - 0.77
     - 1.13
     - 7.08 to 9.37
     - 7.43 to 9.41
     - 2.86 / 2.97
   * - ss_hot
     - 67.7
     - 67.3
     - 4.08
     - 6.57 to 8.63
     - 6.74 to 8.56
     - 3.15 / 3.15
   * - ff_cold
     - 53.5
     - 52.4
     - 2.56
     - 3.38 to 4.22
     - 3.34 to 4.15
     - 3.78 / 3.46
   * - ff_hot
     - 3552
     - 3623
     - 27.7
     - 3.59 to 4.51
     - 3.45 to 4.22
     - 8.12 / 5.98

On the first netlist the state check fails, so its interlock figures come from
the earlier form of the bench. reset_steering_overlap, precharge_overlap and
tail_open read 0 ns at every corner before and after, and with 10 samples at
every corner after. With mismatch td spans 3.24 ns (ff_cold, sample 2) to
9.85 ns (ss_cold, sample 9), against 3.28 to 9.98 ns before. pd_idd_na spans
26.6 to 30.1 nA over the samples at ff_hot. The current at tt is above the
0.15 nA of a static state because the window opens 300 ns after pd, while the
current is still falling (1.27 nA in a window 1.4 us after pd, in an earlier
form of the bench). The clocked driver draws less at ff_hot (5.98 against
8.12 uA) because its off PMOS leak less.

``signoff sim sweeps/crossings.toml clkdrv feedback --samples 2`` at the 14
crossings met every row. td spans 3.99 ns (ff_hot_1v62) to 8.72 ns
(fs_cold_highrc) and 3.83 to 8.95 ns with the samples, fs_hot_highrc reads
8.11 ns, and pd_idd_na is at most 27.8 nA (ff_hot_highrc).

``make runts`` was run by hand as ``signoff sim sweeps/runts.toml runts --corner
ss_hot_lowrc,ss_cold,ff_cold --samples 2 -j 2`` on the changed driver. It found
a reset and its own steering switch conducting together in 0 of 1080 cases,
and no precharge overlap, in 46 min of wall time and 88 CPU-minutes. The
steering delay after the normal fall spanned 3.36 to 8.30 ns over the sweep.

Each clkdrv run costs more CPU time, because the driver has 83 more equations
and the power-down part adds 11% more iterations. The run now ends at 8.15 us
instead of 8.6 us, and the two 2 us stops were shortened to about 300 ns each,
which is still several flushes of the chain. In one batch on this machine with
two runs in parallel, the earlier bench on the earlier driver took 11.3 to
12.4 s a run (mean 11.8 s) and the present one 15.0 to 17.1 s (mean 15.6 s).
In another batch an earlier form of the bench, ending at 8.6 us, took 13.8 s
against 11.0 s. CI runs the bench 35 times, so it adds about 2 CPU-minutes. A time step of 1 ns would have halved the cost but moved td
by up to 0.47 ns (fall at ss_cold), so the step stays at 0.5 ns.

Range decoder
~~~~~~~~~~~~~

In either range PMOS of 4 um in all at l 0.15 um sat off with vdd across them,
in the input buffer, the break delay and either the NAND or the two gate
drivers. Every PMOS of the decoder is now at l 0.3 um at its old
width. The feedback bench prints the block's static vdd current in each range
from its operating points as decoder_idd_na. The decoder holds no node
floating in either range, so an operating point gives the static current.

.. list-table:: Range decoder, ``signoff sim signoff/dial.toml feedback``
   :header-rows: 1

   * - Corner
     - decoder_idd_na before, low / high range
     - decoder_idd_na now, low / high range
     - make-before-break overlap before / now (ns)
   * - tt
     - 1.30 / 1.31
     - 0.030 / 0.030
     - 36.5 / 32.5
   * - ss_cold
     - 0.034 / 0.034
     - 0.026 / 0.026
     - 46.3 / 44.8
   * - ss_hot
     - 9.22 / 9.41
     - 0.074 / 0.074
     - 45.1 / 46.6
   * - ff_cold
     - 4.05 / 4.06
     - 0.037 / 0.037
     - 25.9 / 22.0
   * - ff_hot
     - 427 / 432
     - 0.195 / 0.184
     - 29.4 / 24.8

rf_high and rf_low are unchanged, range_change_open reads 0 ns and the open
branch's leakage moved by under 1% at every corner. At the crossings decoder_idd_na is at most 0.32 nA
(sf_hot_1v98).

Attempts that failed
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result and cause
     - Fix
   * - chain and taps at l 0.25 um, delay resistors unchanged
     - td 10.69 ns at ss_cold against 10 ns. Each stage grew by 16% at ss_cold
       and 12% at ff_cold with the heavier gates on the chain nodes.
     - delay resistors from 20 to 16.3 um
   * - steering pull-ups widened from 2 to 3 um to shorten the
       reset-to-steering delay
     - td at ss_cold fell by only 0.05 ns, while the interlock's loads changed
     - left at 2 um
   * - tail_open over every power-down edge
     - 1.42 ns at ff_cold, from the pd edge within a runt (above)
     - that edge left out as the clk runts are
   * - lvt tail sensor at l 0.5 um, as a single device
     - still 146 nA at ff_hot, so it was not tried in the driver
     - the delayed cut

Settling of the main bench
--------------------------

At ff with high passives and 105 C the ``main`` bench read gain_error_pct of
18.72% (``signoff sim sweeps/crossings.toml main --corner ff_hot_highrc``),
with low_zero 4.8 mV below high_zero. Its plateaus had been sized for 5.3 time
constants at tt, but rf and cf are about a third larger at the high-passive
corners at 105 C. A copy of the bench at ff_hot_highrc with plateaus of 150 us
on the high range and 30 us on the low range, at 10 ns steps, gave time
constants of 16.0 us (high) and 1.39 us (low) from the tails of its steps. The
bench had read the high-range levels 64 us (4.0 time constants) after their
steps and the low-range levels 7 us after theirs, so each level kept part of
its last step. high_30 kept 2.0 mV of its 108 mV step, and low_zero 3.6 mV of
the 359 mV step from 3 uA to zero.

Referring each step to the level read just before it would still leave the
unsettled part of each step in its reading, so it needs the same settling and
is not cheaper. Each level is now read after at least 5.3 time constants at that
corner instead. The high-range levels are read 86 us after their step (the
first one 86 us after the end of the supply ramp), and the low-range levels
9 us after theirs, as two-period averages. The run grew from 231 to 303 us.

.. list-table:: gain_error_pct of ``main`` (``signoff sim`` at the corner)
   :header-rows: 1

   * - Corner
     - Before (231 us, 2 ns)
     - After (303 us, 20 ns)
   * - tt
     - 2.008%
     - 1.289%
   * - ss_cold
     - not run
     - 9.170%
   * - ss_hot
     - 14.613%
     - 15.623%
   * - ff_cold
     - 15.612%
     - 15.478%
   * - ff_hot
     - not run
     - 10.392%
   * - ff_hot_highrc (crossings)
     - 18.721%
     - 19.464%
   * - ss_cold_1v98 (crossings)
     - 8.373%
     - 9.182%

The worst corner of main_corners moved from ff_cold to ss_hot, where the old
bench had read a full point low. At ss_cold_1v98 error_high_30_pct went from
5.81% to 8.53%. At ff_hot_highrc the long copy gave settled errors of 19.70%
(high range, 30%), 19.57% (high, 100%), 19.75% (low, 30%) and 19.64% (low,
100%), where the bench reads 19.46%, 19.28%, 19.02% and 19.16%. The 0.5% that
5.3 time constants leave of each step is the rest. The step to zero is 3.3
times the 30% step of the low range, so it takes most from error_low_30_pct.

The bench also prints the output levels and the transimpedance of each range.

.. list-table:: Output levels at tt (``signoff sim signoff/dial.toml main --corner tt``)
   :header-rows: 1

   * - Figure
     - Meaning
     - tt
   * - out_zero_high_v
     - out with no input, high range
     - 0.9685 V
   * - out_full_high_v
     - out at 300 nA, high range
     - 0.6723 V
   * - out_zero_low_v
     - out with no input, low range
     - 0.9686 V
   * - out_full_low_v
     - out at 3 uA, low range
     - 0.6720 V
   * - gain_high_mohm
     - transimpedance of the high range, zero to full scale
     - 0.9875 Mohm
   * - gain_low_kohm
     - transimpedance of the low range, zero to full scale
     - 98.86 kohm

Overload recovery with the clock running
----------------------------------------

The ``overload`` bench held clk low, so one pair stayed steered and no handover
took part in the recovery, and the row overload_recovery ran only at ss_hot and
ff_hot, on the view that the hot corners recover slowest. A clocked copy gave
91.6 us at fs_cold_highrc and 89.1 us at ss_cold against 100 us, where 79.3 us
at ss_hot had been quoted. The clock itself adds little (ss_hot 79.28 us with
the clock stopped and 79.70 us with it running, ff_hot 48.90 and 49.15 us).
rf and cf are as large at ss_cold as at ss_hot, the clamp holds inn higher
when cold (clamp_hold_v of 0.379 V at ss_cold, 0.262 V at ss_hot), and among
the corners with high passives the recovery is longest where the clamp holds
inn highest.

The bench now drives clk with the 1 MHz clock through 200 ohm, as ``ripple``
does, and the row runs at ss_cold, ss_hot and ff_hot. The run was cut from
330 us to 230 us, with the final level averaged from 220 to 230 us, at 20 ns
steps. A clocked copy of 330 us at 10 ns at ss_cold and fs_cold_highrc wrote out
its output, and the recovery was computed again from that waveform for runs
ending earlier. It moved by at most 0.002 us for an end at 230 us, by 0.011 us
at 200 us and by 0.5 to 0.9 us at 180 us. The peaks of inn and of the gate-well
voltage fall at 29 to 30 us, inside the overload. The committed bench then gave
89.135 us and 91.567 us at the two corners, against 89.146 us and 91.573 us
from the 330 us copy. A run costs 106 CPU-seconds.

.. list-table:: Overload recovery with the clock running (``signoff sim``, 230 us at 20 ns)
   :header-rows: 1

   * - Corner
     - clamp_hold_v
     - inn_peak_v
     - recovery_us
   * - tt
     - 0.323 V
     - 0.788 V
     - 69.62 us
   * - ss_cold
     - 0.379 V
     - 0.847 V
     - 89.14 us
   * - ss_hot
     - 0.262 V
     - 0.722 V
     - 79.70 us
   * - ff_cold
     - 0.327 V
     - 0.796 V
     - 54.61 us
   * - ff_hot
     - 0.209 V
     - 0.671 V
     - 49.15 us
   * - fs_cold_highrc (crossings)
     - 0.390 V
     - 0.857 V
     - 91.57 us

tt, ss_hot, ff_cold and ff_hot were run with ``signoff sim signoff/dial.toml
overload``, and ss_cold and fs_cold_highrc with ``signoff sim
sweeps/crossings.toml overload``. The worst is 91.6 us at fs_cold_highrc,
8.4 us inside the limit.
