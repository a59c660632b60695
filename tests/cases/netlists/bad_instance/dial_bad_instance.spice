.subckt dial_bad_cell a b
xr a b b sky130_fd_pr__res_high_po w=0.69 l=10
.ends dial_bad_cell

.subckt dial_bad_instance vdd vss in out
xhv out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmissing in out dial_missing
xshort in out in dial_bad_cell
xmn out in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dial_bad_instance

.subckt sky130_fd_pr__res_high_po r0 r1 b
.ends sky130_fd_pr__res_high_po
