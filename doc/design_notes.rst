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

Idle-pair leakage at fs and 105 C
---------------------------------

At the fs crossing and 105 C the reset switch of the idle pair carried 25.0 nA
at 1.98 V and 22.2 nA at 1.62 V, against 20 nA for idle_pair_leakage
(``signoff sim sweeps/crossings.toml headroom``, corners fs_hot_1v98 and
fs_hot_1v62). The NMOS mirror load of dial_ota needed 0.60 V on its diode node
dn at 12 uA on the slow NMOS, and the idle pair's drain junctions conducted from
dn into their well at vref. The mirror load is now nfet_01v8_lvt of the same
size (w 48 um, l 4 um). dn fell to 0.486 V at fs_hot_1v98 and the leakage to
4.7 nA. dp is set by the second stage, so the lvt mirror stays saturated, with
at least 0.33 V of Vds - Vdsat at the five corners (ff_hot is the lowest). The
phase margin did not move (102.4 degrees on the low range at ff_hot,
``loop``).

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

After the repairs vota at full scale is 0.0879 V (high range) and 0.0865 V (low
range) at ff_hot_highrc, and stage2_sat_v is 0.025 V there. Note that the 3 mV
gained on vota is not margin of the second stage. The lvt mirror changed the
first stage's drain balance (dn now sits about 40 mV under dp instead of 84 mV
above it at that corner), which moved the systematic offset at inn from 1.9 mV
under vref to 0.9 mV above it. Pair mismatch of the same order can take it back.
At a Vds of 2.7 UT the second stage's own gain gm/gds is about 8 there, so the
weak-inversion floor, not the model's vdsat, limits the stage. The lowest
stage2_sat_v at the five corners is 0.036 V (ss_hot, low range).

Supply rejection of the follower
--------------------------------

psrr_high was 33.8 dB at ss_cold against 30 dB (``psrr``). The follower's
current source (eight lvt units of w 20 um, l 1 um) set it with its output
conductance against the follower's gm, and the budget of the architecture
(section Budgets) gives 39.4 dB at twice the length. The units are now 4 um long
and 80 um wide, which keeps the W/L of the pbias diode. The follower current
stays near its design value (18.2 uA at tt and ss_cold, 19.4 uA at ff_hot), and
at ss_cold the source has 1.39 uS of output conductance against 0.287 mS of
follower gm, with 0.520 V of Vsd (follower_source_headroom, at least 0.3 V). No
cascode was needed.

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

Four times the W*L in dial_bias (w 32 um, l 8 um) gave 17.0 pA at tt but
19.4 pA at ff_hot together with the larger OTA load, so the length was doubled
again. The longer mirror then left its own Vds - Vdsat at 22 mV at ff_hot,
because its Vds is its Vgs plus the drop across the cascode bias resistor less
the cascode's Vgs. A wider mirror (w 128 um) lowered Vgs and Vds together and
gained nothing. The bias resistor was raised from 25 kohm to 35 kohm, which
gives the mirror 96 mV of margin at ff_hot and keeps the ibias pin 0.539 V below
vdd at ss_cold (ibias_pin_margin, at least 0.4 V). Once the OTA load had
returned to its original size (19.2 pA at ff_hot), the longer follower took the
figure to 19.0 pA there.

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
10k 1``) through ``signoff sim`` at the corner. Both static phases give the same
total, so phase 0 is shown. Shares are of the output noise power.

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
(3.5 pA). Thermal noise of rf now takes two thirds at every corner. About half of
the bias mirror's remaining share is its channel thermal noise, which more W*L
does not remove.
