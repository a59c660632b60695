* dial_inpair as extraction names it, cut to a few devices
.subckt dial_inpair vdd vss pbias inp inn dp dn vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n
X1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X2 csb inn dn csb sky130_fd_pr__pfet_01v8 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=0.3
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=7.25 pd=50.58 as=127.6 ps=891.02 w=25 l=0.3
X14 dp inp csa csa sky130_fd_pr__pfet_01v8 ad=3.625 pd=25.184 as=3.625 ps=25.29 w=25 l=0.3
X17 vrep vref vss vrep sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
.ends
.subckt other a b
X3 a inn b b sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
.ends
