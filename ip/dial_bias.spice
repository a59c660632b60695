.subckt dial_bias vdd vss ibias pbias

* input branch, resistor-biased low-voltage cascode
* ibias sets the cascode gate, 35 kohm below it sits the mirror gate
xrc ibias ngate vss sky130_fd_pr__res_high_po w=0.69 l=73.3
xmc1 ngate ibias ntop1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1 ntop1 ngate vss vss sky130_fd_pr__nfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58

* output branch, a copy of the input branch
* pbias carries this mirror's 1/f noise into the follower source outside the
* loop, so both mirror devices are 16 um long
xmc2 pbias ibias ntop2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 ntop2 ngate vss vss sky130_fd_pr__nfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58

* pbias diode, four 2.5 uA lvt units
xpd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpd2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpd3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpd4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pbias decoupling to vdd, 5 pF
xcd vdd pbias sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire loads
cw1 ngate vss 10f
cw2 ntop1 vss 5f
cw3 ntop2 vss 5f
cw4 pbias vss 30f
cw5 ibias vss 10f
.ends dial_bias
