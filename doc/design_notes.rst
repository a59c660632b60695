Design notes
============

Each note records a failure that was met while the first-cut circuits were
designed, with its cause and the fix. Figures name the bench and corner that
gave them. All runs were made with ``signoff sim`` on the schematics.

Switch lengths of the lvt PMOS
------------------------------

The first netlist of dial_inpair drew its steering and precharge switches as
pfet_01v8_lvt with a length of 0.15 um, and ngspice stopped with "could not
find a valid modelname". The kit's lvt PMOS has no bin under 0.35 um. The
switches were redrawn at 0.35 um and widened (steering 20 um, precharge 10 um),
which keeps the steering drop at 5.8 mV at ss_cold and 10.5 mV at ss_hot
(``headroom``).

Idle-pair leakage at the hot corners
------------------------------------

With a mirror load of w 16 um and l 4 um the diode node dn sat at 0.66 V at
ss_hot. The idle pair, whose source and well rest at 0.45 V, then saw its drain
0.21 V above its source and well and conducted 77 nA into vref at ss_hot and
56 nA at ff_hot (``headroom``, row idle_pair_leakage, limit 20 nA). The first
stage nodes were inside the 0.7 V budget of the architecture, but that budget
assumed a smaller pair. The mirror was widened to w 48 um at the same length,
which lowers dn to 0.58 V at ss_hot and the leakage to 12.5 nA (7.4 nA at
ff_hot). The input noise fell slightly with the lower mirror gm (21.9 pA at tt).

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
and 12.4 ns). Each delay is now an inverter driving about 49 kohm of res_high_po
into 132 fF of MIM, followed by a restoring inverter whose threshold stays
between 0.47 and 0.53 of vdd. td lies between 3.3 ns (ff_cold) and 9.0 ns
(ss_hot), the three delays agree within 4%, and pbias is not used inside the
block (``clkdrv``).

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

The ``noise`` bench gives 21.9 pA rms at tt on the high range from 1 Hz to
10 kHz, duty-weighted over the two static phases with the sensor's 10 Mohm
noiseless. A run of the same deck with a summary for each generator split the
output noise power as follows.

.. list-table::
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

The bias mirror reaches the output outside the loop, through pbias and the
follower's current source. Longer bias and mirror devices are the first
remedy, should the stretch figure need it.

Run time
--------

In the whole sign-off run on 8 cores the spec check took 759 s of wall time and
the simulations added up to about 100 CPU-minutes. The main bench (231 us of
simulated time) took 208 to 243 s at each corner, about 1.0 CPU-second for each
simulated clock period. Each of the 100 ripple runs of 24 us took 40 to 49 s.

Handover without precharge
--------------------------

A run of the ``handover`` bench at tt on a copy of dial_inpair without its
precharge switches showed the handover that the phase table alone gives. At
step 1 the incoming pair's source and well, resting at vref, share charge with
the active pair's, both sources fall by up to 361 mV, and neither pair conducts
until the tail has recharged them. The input stage was dead for 160 ns in 4 us,
about 20 ns at each handover, which is longer than td. The replica precharge of
dial_inpair removes it (0 ns, with a dip of 52 mV).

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
a nodeset. All 30 samples then converge without a transient op, and the ratio
spans 9.928 to 10.028 at tt.
