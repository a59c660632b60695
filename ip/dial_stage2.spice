.subckt dial_stage2 vdd vss pbias vref dp dn vota pd pd_n

* mirror load, diode on the inn side, long for low 1/f noise
* lvt holds dn near 0.48 V at fs and 105 C, so the idle pair's drains stay off
* its well at vref. A larger mirror slows dn and doubles the handover glitch.
xl1 dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xl2 dp dn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* second stage, weak inversion so vota reaches 0.085 V saturated
xm2a vota dp vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2b vota dp vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2c vota dp vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm2d vota dp vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* second-stage load, eight lvt units for 20 uA
xp1 load pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2 load pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp3 load pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp4 load pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp5 load pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp6 load pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp7 load pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp8 load pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load gate, open in power-down. an lvt load with pbias at vdd still leaks
* 55 nA a unit at ff_hot, which would flow through the vota switch into vref.
* On the drain side it costs no headroom, the load keeps over 1 V of vsd.
xgn load pd_n vota vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgp load pd vota vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* miller capacitor, 30 pF for about 1 MHz gain-bandwidth
xcc dp mz sky130_fd_pr__cap_mim_m3_1 w=122 l=122

* first-stage output capacitor, 2 pF, holds down the spike that a pair's well
* edge couples into dp through the drain junctions
xcp dp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* nulling resistor, 7.5 kohm, above 1.5/gm2 at the lowest gm2
xrz mz vota vss sky130_fd_pr__res_high_po w=0.69 l=15.0

* power-down, vota to vref and dp to vss. Without the dp switch the tail's
* leakage lifts dp, and the second stage then draws up to 0.5 mA from vref.
xsv vota pd vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd dp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dial_stage2
