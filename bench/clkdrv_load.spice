* dial_clkdrv as its benches drive it: the switch gates of dial_inpair as its
* loads, sized as there, plus wire. The bench supplies vdd and clk.
vaux aux 0 {vdd}
vhigh high 0 1.3
vref ref 0 0.45

xdut vdd 0 clk pd rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n dial_clkdrv

xload_ta high tail_a_n high aux sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_tb high tail_b_n high aux sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_ra ref rst_a ref 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_rb ref rst_b ref 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pa high pre_a_n high aux sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pb high pre_b_n high aux sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwire_ta tail_a_n 0 30f
cwire_tb tail_b_n 0 30f
cwire_ra rst_a 0 30f
cwire_rb rst_b 0 30f
cwire_pa pre_a_n 0 30f
cwire_pb pre_b_n 0 30f
