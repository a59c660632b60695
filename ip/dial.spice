.subckt dial vdd vss iin vref ibias clk rng pd trim0 trim1 trim2 trim3 trim4 trim5 out

xbias vdd vss ibias pd pbias pd_buf pd_buf_n dial_bias
xclk vdd vss clk pd_buf rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n dial_clkdrv
xota vdd vss pbias vref iin vota vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n pd_buf pd_buf_n
+ trim0 trim1 trim2 trim3 trim4 trim5 dial_ota
xfb vdd vss iin vota vsense rng dial_feedback
xfilt vdd vss pbias vsense out pd_buf dial_filter
xclamp vdd vss pbias iin vref vota pd_buf_n dial_clamp

* vref decoupling beside the input stage, 20 pF
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* wire loads
cw1 pbias vss 50f
cw2 vota vss 40f
cw3 vsense vss 20f
cw4 rst_a vss 20f
cw5 rst_b vss 20f
cw6 tail_a_n vss 20f
cw7 tail_b_n vss 20f
cw8 pre_a_n vss 20f
cw9 pre_b_n vss 20f
cw10 iin vss 30f
cw11 pd_buf vss 40f
cw12 pd_buf_n vss 30f
cw13 trim0 vss 10f
cw14 trim1 vss 10f
cw15 trim2 vss 10f
cw16 trim3 vss 10f
cw17 trim4 vss 10f
cw18 trim5 vss 10f
.ends dial
