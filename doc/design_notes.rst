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
