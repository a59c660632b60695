.subckt dial_bad_mosfet vdd vss in out
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ pd=4.58 ps=4.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ; ps=2.58
xml out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dial_bad_mosfet
