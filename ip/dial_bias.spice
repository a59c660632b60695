.subckt dial_bias vdd vss ibias pd pbias pd_buf pd_buf_n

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

* power-down buffer for every block. long devices, because they leak in
* power-down; at l 0.15 um a pfet_01v8 leaks about 0.1 uA a um at ff_hot
xpi1n pd_buf_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi1p pd_buf_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi2n pd_buf pd_buf_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi2p pd_buf pd_buf_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down switches: ibias and the mirror gate to vss, pbias to vdd. A bias
* current that stays on flows to vss here without passing a mirror.
xoff1 ibias pd_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff2 ngate pd_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3 pbias pd_buf_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends dial_bias
