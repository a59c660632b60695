.subckt dial_bad_unit a b
xr a b b sky130_fd_pr__res_high_po w=0.69 l=10
.ends dial_bad_unit

.subckt dial_bad_multiplier vdd vss in out
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xrs in out dial_bad_unit
+ MULT = 4
xrp in out dial_bad_unit m=2
xr1 in out dial_bad_unit
.ends dial_bad_multiplier
