.subckt dial_bad_passive in out vss
xr in mid vss sky130_fd_pr__res_high_po l=104.9
xc mid out sky130_fd_pr__cap_mim_m3_1
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends dial_bad_passive
