* dial_inpair with no device gated by inp or inn
.subckt dial_inpair vdd vss pbias inp inn dp dn vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n
X1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
.ends
