.subckt dial_bad_cell a b
xr a b b sky130_fd_pr__res_high_po w=0.69 l=10
.ends dial_bad_cell

.subckt dial_bad_instance vdd vss in out
xhv out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmissing in out dial_missing
xcell in out dial_bad_cell
.ends dial_bad_instance
