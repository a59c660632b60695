.subckt dial_inpair vdd vss pbias inp inn dp dn vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n

* tail, eight 2.5 uA lvt units for 20 uA
xt1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt6 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt7 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt8 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* steering switches, about 8 mV at 20 uA (lvt has no length under 0.35 um)
xsa csa tail_a_n tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsb csb tail_b_n tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pair a, source and well on csa, two w=200 units each side for 120 um2
* l=0.3 keeps vsg under 0.9 V at sf, 0 C and 1.62 V
xap1 dp inp csa csa sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xap2 dp inp csa csa sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xan1 dn inn csa csa sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xan2 dn inn csa csa sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58

* pair b, identical, source and well on csb
xbp1 dp inp csb csb sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xbp2 dp inp csb csb sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xbn1 dn inn csb csb sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xbn2 dn inn csb csb sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58

* reset switches to vref
xra csa rst_a vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb csb rst_b vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of the active source, one pair unit at the pair's current density
xrep vss vref vrep vrep sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xrs1 vrep pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrs2 vrep pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica reservoir, much larger than a pair's source and well
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* precharge switches from the replica
xpa csa pre_a_n vrep vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb csb pre_b_n vrep vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends dial_inpair
