.subckt dial_bad_stray_ends vdd vss in out
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dial_bad_stray_ends
.ends dial_bad_stray_ends
