.subckt dial_ota vdd vss pbias inp inn vota vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n

xin vdd vss pbias inp inn dp dn vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n dial_inpair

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
xp1 vota pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2 vota pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp3 vota pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp4 vota pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp5 vota pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp6 vota pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp7 vota pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp8 vota pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* miller capacitor, 30 pF for about 1 MHz gain-bandwidth
xcc dp mz sky130_fd_pr__cap_mim_m3_1 w=122 l=122

* first-stage output capacitor, 2 pF, holds down the spike that a pair's well
* edge couples into dp through the drain junctions
xcp dp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* nulling resistor, 7.5 kohm, above 1.5/gm2 at the lowest gm2
xrz mz vota vss sky130_fd_pr__res_high_po w=0.69 l=15.0

* wire loads
cw1 vota vss 30f
cw2 mz vss 10f
.ends dial_ota
