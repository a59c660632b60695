+ w=1
.subckt dial_garbled vdd vss in out
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
%%%% 0x7f3a ]]
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as pd=4.58 ps=4.58
xmq out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15) ad=0.58 as=0.58 pd=4.58 ps=4.58
