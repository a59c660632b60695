+ w=1
.subckt dial_bad_names vdd vss in out
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dial_bad_wrong_name

.subckt dial_bad_names a b
.ends dial_bad_names
