.subckt dial_clkdrv vdd vss clk rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n

* clock input
xin1_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ smallest size, slow clk edge sets crowbar current
xin1_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest size, slow clk edge sets crowbar current
xin2_p chain0 clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the first delay stage and tap 0
xin2_n chain0 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the first delay stage and tap 0

* delay stage 1
xs1_d_p drive1 chain0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low output resistance against the 49 kohm
xs1_d_n drive1 chain0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low output resistance against the 49 kohm
xs1_res drive1 ramp1 vss sky130_fd_pr__res_high_po w=0.35 l=48 $ 49 kohm with the 132 fF below gives about 5 ns at tt
xs1_c ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 132 fF, large against the gate and wire it drives
xs1_r_p chain1 ramp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small to limit crowbar current on the slow ramp, p twice n puts the threshold near vdd/2
xs1_r_n chain1 ramp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small to limit crowbar current on the slow ramp, p twice n puts the threshold near vdd/2

* delay stage 2
xs2_d_p drive2 chain1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low output resistance against the 49 kohm
xs2_d_n drive2 chain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low output resistance against the 49 kohm
xs2_res drive2 ramp2 vss sky130_fd_pr__res_high_po w=0.35 l=48 $ 49 kohm with the 132 fF below gives about 5 ns at tt
xs2_c ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 132 fF, large against the gate and wire it drives
xs2_r_p chain2 ramp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small to limit crowbar current on the slow ramp, p twice n puts the threshold near vdd/2
xs2_r_n chain2 ramp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small to limit crowbar current on the slow ramp, p twice n puts the threshold near vdd/2

* delay stage 3
xs3_d_p drive3 chain2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low output resistance against the 49 kohm
xs3_d_n drive3 chain2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low output resistance against the 49 kohm
xs3_res drive3 ramp3 vss sky130_fd_pr__res_high_po w=0.35 l=48 $ 49 kohm with the 132 fF below gives about 5 ns at tt
xs3_c ramp3 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 132 fF, large against the gate and wire it drives
xs3_r_p chain3 ramp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small to limit crowbar current on the slow ramp, p twice n puts the threshold near vdd/2
xs3_r_n chain3 ramp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small to limit crowbar current on the slow ramp, p twice n puts the threshold near vdd/2

* tap 0
xt0a_p d0_n chain0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one half of the decode
xt0a_n d0_n chain0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one half of the decode
xt0b_p d0 d0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one half of the decode
xt0b_n d0 d0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one half of the decode

* tap 1
xt1a_p d1_n chain1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one half of the decode
xt1a_n d1_n chain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one half of the decode
xt1b_p d1 d1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one half of the decode
xt1b_n d1 d1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one half of the decode

* tap 2
xt2a_p d2_n chain2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one half of the decode
xt2a_n d2_n chain2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one half of the decode
xt2b_p d2 d2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one half of the decode
xt2b_n d2 d2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one half of the decode

* tap 3
xt3a_p d3_n chain3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one half of the decode
xt3a_n d3_n chain3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one half of the decode
xt3b_p d3 d3_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one half of the decode
xt3b_n d3 d3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one half of the decode

* each of the reset, steering and precharge gates of a pair also takes the other
* two outputs, so none turns on before the other two are sensed off, whatever clk
* does. the requests of pair b are reset = nor(d0, d3), steering = (d1 + d2)(d0 + d3)
* and precharge = (d0 + d3) nor(d1, d2). pair a is pair b with every phase inverted.

* pair b sensors
xstb_p on_tail_b tail_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak long n, strong p puts the threshold high
xstb_n on_tail_b tail_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak long n, strong p puts the threshold high
xspb_p on_pre_b pre_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak n, strong p puts the threshold high
xspb_n on_pre_b pre_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak n, strong p puts the threshold high

* pair b reset
xrb_p1 rst_b on_pre_b rst_b_p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series of four, slow rise turns the reset on late
xrb_p2 rst_b_p1 on_tail_b rst_b_p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series of four, slow rise turns the reset on late
xrb_p3 rst_b_p2 d3 rst_b_p3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series of four, slow rise turns the reset on late
xrb_p4 rst_b_p3 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series of four, slow rise turns the reset on late
xrb_n1 rst_b on_pre_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the reset off early
xrb_n2 rst_b on_tail_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the reset off early
xrb_n3 rst_b d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the reset off early
xrb_n4 rst_b d0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the reset off early

* pair b steering request
xqb_n1 steer_req_b_n d1 steer_req_b_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xqb_n2 steer_req_b_n d2 steer_req_b_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xqb_n3 steer_req_b_n1 d0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xqb_n4 steer_req_b_n1 d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xqb_p1 steer_req_b_n_p1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives one gate input
xqb_p2 steer_req_b_n d2 steer_req_b_n_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives one gate input
xqb_p3 steer_req_b_n_p2 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives one gate input
xqb_p4 steer_req_b_n d3 steer_req_b_n_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives one gate input

* pair b steering
xsb_p1 steer_b on_pre_b steer_b_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series of three, slow rise turns the tail on late
xsb_p2 steer_b_p1 rst_b steer_b_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series of three, slow rise turns the tail on late
xsb_p3 steer_b_p2 steer_req_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series of three, slow rise turns the tail on late
xsb_n1 steer_b on_pre_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the tail off early
xsb_n2 steer_b rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the tail off early
xsb_n3 steer_b steer_req_b_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the tail off early
xsb_op tail_b_n steer_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise opens the switch early
xsb_on tail_b_n steer_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slower fall closes the switch late

* pair b precharge request
xcb_n1 charge_req_b_n d2_n charge_req_b_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xcb_n2 charge_req_b_n1 d1_n charge_req_b_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xcb_n3 charge_req_b_n2 d0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xcb_n4 charge_req_b_n2 d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xcb_p1 charge_req_b_n d2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xcb_p2 charge_req_b_n d1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xcb_p3 charge_req_b_n_p1 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives one gate input
xcb_p4 charge_req_b_n d3 charge_req_b_n_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives one gate input

* pair b precharge
xpb_p1 charge_b on_tail_b charge_b_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series of three, slow rise turns the precharge on late
xpb_p2 charge_b_p1 rst_b charge_b_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series of three, slow rise turns the precharge on late
xpb_p3 charge_b_p2 charge_req_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series of three, slow rise turns the precharge on late
xpb_n1 charge_b on_tail_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the precharge off early
xpb_n2 charge_b rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the precharge off early
xpb_n3 charge_b charge_req_b_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the precharge off early
xpb_op pre_b_n charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise opens the switch early
xpb_on pre_b_n charge_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slower fall closes the switch late

* pair a sensors
xsta_p on_tail_a tail_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak long n, strong p puts the threshold high
xsta_n on_tail_a tail_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak long n, strong p puts the threshold high
xspa_p on_pre_a pre_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak n, strong p puts the threshold high
xspa_n on_pre_a pre_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak n, strong p puts the threshold high

* pair a reset
xra_p1 rst_a on_pre_a rst_a_p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series of four, slow rise turns the reset on late
xra_p2 rst_a_p1 on_tail_a rst_a_p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series of four, slow rise turns the reset on late
xra_p3 rst_a_p2 d3_n rst_a_p3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series of four, slow rise turns the reset on late
xra_p4 rst_a_p3 d0_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series of four, slow rise turns the reset on late
xra_n1 rst_a on_pre_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the reset off early
xra_n2 rst_a on_tail_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the reset off early
xra_n3 rst_a d3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the reset off early
xra_n4 rst_a d0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the reset off early

* pair a steering request
xqa_n1 steer_req_a_n d1_n steer_req_a_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xqa_n2 steer_req_a_n d2_n steer_req_a_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xqa_n3 steer_req_a_n1 d0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xqa_n4 steer_req_a_n1 d3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xqa_p1 steer_req_a_n_p1 d1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives one gate input
xqa_p2 steer_req_a_n d2_n steer_req_a_n_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives one gate input
xqa_p3 steer_req_a_n_p2 d0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives one gate input
xqa_p4 steer_req_a_n d3_n steer_req_a_n_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives one gate input

* pair a steering
xsa_p1 steer_a on_pre_a steer_a_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series of three, slow rise turns the tail on late
xsa_p2 steer_a_p1 rst_a steer_a_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series of three, slow rise turns the tail on late
xsa_p3 steer_a_p2 steer_req_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series of three, slow rise turns the tail on late
xsa_n1 steer_a on_pre_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the tail off early
xsa_n2 steer_a rst_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the tail off early
xsa_n3 steer_a steer_req_a_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the tail off early
xsa_op tail_a_n steer_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise opens the switch early
xsa_on tail_a_n steer_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slower fall closes the switch late

* pair a precharge request
xca_n1 charge_req_a_n d2 charge_req_a_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xca_n2 charge_req_a_n1 d1 charge_req_a_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xca_n3 charge_req_a_n2 d0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xca_n4 charge_req_a_n2 d3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xca_p1 charge_req_a_n d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xca_p2 charge_req_a_n d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate input
xca_p3 charge_req_a_n_p1 d0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives one gate input
xca_p4 charge_req_a_n d3_n charge_req_a_n_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, drives one gate input

* pair a precharge
xpa_p1 charge_a on_tail_a charge_a_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series of three, slow rise turns the precharge on late
xpa_p2 charge_a_p1 rst_a charge_a_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series of three, slow rise turns the precharge on late
xpa_p3 charge_a_p2 charge_req_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series of three, slow rise turns the precharge on late
xpa_n1 charge_a on_tail_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the precharge off early
xpa_n2 charge_a rst_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the precharge off early
xpa_n3 charge_a charge_req_a_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns the precharge off early
xpa_op pre_a_n charge_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise opens the switch early
xpa_on pre_a_n charge_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slower fall closes the switch late

* wire loads
cw1 clk_n vss 2f
cw2 chain0 vss 2f
cw3 drive1 vss 2f
cw4 ramp1 vss 2f
cw5 chain1 vss 2f
cw6 drive2 vss 2f
cw7 ramp2 vss 2f
cw8 chain2 vss 2f
cw9 drive3 vss 2f
cw10 ramp3 vss 2f
cw11 chain3 vss 2f
cw12 d0_n vss 2f
cw13 d0 vss 2f
cw14 d1_n vss 2f
cw15 d1 vss 2f
cw16 d2_n vss 2f
cw17 d2 vss 2f
cw18 d3_n vss 2f
cw19 d3 vss 2f
cw20 on_tail_b vss 2f
cw21 on_pre_b vss 2f
cw22 rst_b_p1 vss 1f
cw23 rst_b_p2 vss 1f
cw24 rst_b_p3 vss 1f
cw25 steer_req_b_n1 vss 1f
cw26 steer_req_b_n_p1 vss 1f
cw27 steer_req_b_n_p2 vss 1f
cw28 steer_req_b_n vss 2f
cw29 steer_b_p1 vss 1f
cw30 steer_b_p2 vss 1f
cw31 steer_b vss 2f
cw32 charge_req_b_n1 vss 1f
cw33 charge_req_b_n2 vss 1f
cw34 charge_req_b_n_p1 vss 1f
cw35 charge_req_b_n vss 2f
cw36 charge_b_p1 vss 1f
cw37 charge_b_p2 vss 1f
cw38 charge_b vss 2f
cw39 on_tail_a vss 2f
cw40 on_pre_a vss 2f
cw41 rst_a_p1 vss 1f
cw42 rst_a_p2 vss 1f
cw43 rst_a_p3 vss 1f
cw44 steer_req_a_n1 vss 1f
cw45 steer_req_a_n_p1 vss 1f
cw46 steer_req_a_n_p2 vss 1f
cw47 steer_req_a_n vss 2f
cw48 steer_a_p1 vss 1f
cw49 steer_a_p2 vss 1f
cw50 steer_a vss 2f
cw51 charge_req_a_n1 vss 1f
cw52 charge_req_a_n2 vss 1f
cw53 charge_req_a_n_p1 vss 1f
cw54 charge_req_a_n vss 2f
cw55 charge_a_p1 vss 1f
cw56 charge_a_p2 vss 1f
cw57 charge_a vss 2f
.ends
