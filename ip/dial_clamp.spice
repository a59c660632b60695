.subckt dial_clamp vdd vss pbias inn vref vota pd_n

* the switch and the diode sit in a p-well on vref inside a deep n-well on
* vdd, so none of their junctions is biased while the loop holds inn at vref.
* the reference, sense and driver nmos sit in the substrate on vss, because
* their sources would forward-bias into a well on vref.

* series switch, closed only while vota is near vss, so the diode neither
* leaks nor loads inn in normal operation
xsw inn gate diode vref sky130_fd_pr__nfet_01v8_lvt w=10 l=0.42 ad=2.9 as=2.9 pd=20.58 ps=20.58

* diode to vref, 400 um in four units, near 0.26 V at 2.3 uA at ss_hot
xd1 diode diode vref vref sky130_fd_pr__nfet_01v8_lvt w=100 l=0.42 ad=29 as=29 pd=200.58 ps=200.58
xd2 diode diode vref vref sky130_fd_pr__nfet_01v8_lvt w=100 l=0.42 ad=29 as=29 pd=200.58 ps=200.58
xd3 diode diode vref vref sky130_fd_pr__nfet_01v8_lvt w=100 l=0.42 ad=29 as=29 pd=200.58 ps=200.58
xd4 diode diode vref vref sky130_fd_pr__nfet_01v8_lvt w=100 l=0.42 ad=29 as=29 pd=200.58 ps=200.58

* reference, 0.25 uA into a weak-inversion diode
xpr ref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr ref ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vota sense, common gate with its source on vota. At vota = 0 it sinks four
* times the 0.125 uA pull-up, so sense falls below vota = Vt ln 4 (33 to 45 mV).
xns sense ref vota vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch driver, nand of sense and pd_n, so the switch is also closed in
* power-down and a sensor current beyond the range cannot lift inn toward vdd.
* long to limit the current while sense passes mid-supply
xgn gate sense gate_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgnp gate_mid pd_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp gate sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgpp gate pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dial_clamp
