.subckt dial_bad_wireload vdd vss in out
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbody out vss 5f
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw1 out vss 2p
cw2 in vss 3f ic=0
cw3 in vss {cwire}
cw4 out vss 1.5p
cw5 in vss 1meg
cw6 in vfar 2f
cw7 in vss 1p
.ends dial_bad_wireload

.subckt dial_bad_unlabelled a b
xr a b b sky130_fd_pr__res_high_po w=0.69 l=10
cw1 a b 2f
.ends dial_bad_unlabelled

* wire loads
cw1 a b 2f
