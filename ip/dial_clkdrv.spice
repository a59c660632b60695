.subckt dial_clkdrv vdd vss clk pd rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n

* power-down leakage
* the driver stays powered in power-down. every pmos that is then off with vdd
* across it is at l=0.25 and about 1.7 times wider, stacked, or fed through cut,
* because at l=0.15 it leaks about 0.1 uA per um at ff_hot. the delay chain and
* taps are lengthened whole so that the readers of both ramps of a stage match

* clock input, nand with pd_n so that power-down reads as a clock stopped low.
* the smallest gate of the driver, against crowbar current on the slow clk edge.
* the pd_n nmos sits at the output so that a running clk draws nothing from vdd
xin1_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1_pp clk_n pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1_np clk_n pd_n clk_n_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1_n clk_n_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pd inverter
xpdi_p pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdi_n pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input buffer
xin2_p chain0 clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98
xin2_n chain0 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sensor cut
* cut opens the pull-ups that are off in power-down. it rises 45 to 95 ns after
* pd, once the chain has flushed, so that the sensors still see a runt that pd
* made, and falls at once when pd falls
xcd_r pd pd_slow vss sky130_fd_pr__res_high_po w=0.35 l=100
xcd_c pd_slow vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcn_p1 cut_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcn_p2 cut_n pd_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcn_n1 cut_n pd cut_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn_n2 cut_n1 pd_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcut_p cut cut_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcut_n cut cut_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* each delay stage is two rc half-delays whose ramps move in opposite directions,
* so a process skew that moves an inverter threshold lengthens one crossing and
* shortens the other. about 17 kohm into 132 fF each in stage 3, 10 kohm in
* stage 1 and 16 kohm in stage 2

* delay stage 1
* stage 1's resistors are 9.5 um long and stage 2's 15.3 um, not 16.3 um. on the
* drawn driver the decode's wait for the precharge to be sensed off lengthens
* the step from reset to steering, which stage 1 sets, and shortens the
* steering handover, which stage 2 sets. at clk fall pair b leaves on a later
* tap output than pair a, which lengthens that handover by about 1.3 ns at
* ss_cold, so stage 2 is shortened too, as far as the interlock's margin at
* ff_cold allows
xs1a_p drive1a chain0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
xs1a_n drive1a chain0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1a_r drive1a ramp1a vss sky130_fd_pr__res_high_po w=0.35 l=9.5
xs1a_c ramp1a vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xs1b_p drive1b ramp1a vdd vdd sky130_fd_pr__pfet_01v8 w=2.86 l=0.25 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xs1b_n drive1b ramp1a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1b_r drive1b ramp1b vss sky130_fd_pr__res_high_po w=0.35 l=9.5
xs1b_c ramp1b vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xs1c_p chain1 ramp1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.43 l=0.25 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xs1c_n chain1 ramp1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay stage 2
xs2a_p drive2a chain1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
xs2a_n drive2a chain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2a_r drive2a ramp2a vss sky130_fd_pr__res_high_po w=0.35 l=15.3
xs2a_c ramp2a vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xs2b_p drive2b ramp2a vdd vdd sky130_fd_pr__pfet_01v8 w=2.86 l=0.25 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xs2b_n drive2b ramp2a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2b_r drive2b ramp2b vss sky130_fd_pr__res_high_po w=0.35 l=15.3
xs2b_c ramp2b vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xs2c_p chain2 ramp2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.43 l=0.25 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xs2c_n chain2 ramp2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay stage 3
xs3a_p drive3a chain2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
xs3a_n drive3a chain2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3a_r drive3a ramp3a vss sky130_fd_pr__res_high_po w=0.35 l=16.3
xs3a_c ramp3a vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xs3b_p drive3b ramp3a vdd vdd sky130_fd_pr__pfet_01v8 w=2.86 l=0.25 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xs3b_n drive3b ramp3a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3b_r drive3b ramp3b vss sky130_fd_pr__res_high_po w=0.35 l=16.3
xs3b_c ramp3b vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xs3c_p chain3 ramp3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.43 l=0.25 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xs3c_n chain3 ramp3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* taps. every stage inverts, so chain1 and chain3 are clk inverted

* tap 0
xt0a_p d0_n chain0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
xt0a_n d0_n chain0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0b_p d0 d0_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
xt0b_n d0 d0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap 1
xt1a_p d1 chain1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
xt1a_n d1 chain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1b_p d1_n d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
xt1b_n d1_n d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap 2
xt2a_p d2_n chain2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
xt2a_n d2_n chain2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2b_p d2 d2_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
xt2b_n d2 d2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap 3
xt3a_p d3 chain3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
xt3a_n d3 chain3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3b_p d3_n d3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38
xt3b_n d3_n d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* each of the reset, steering and precharge gates of a pair also takes the other
* two outputs, so none turns on before the other two are sensed off, whatever clk
* does. the requests of pair b are reset = nor(d0, d3), steering = (d1 + d2)(d0 + d3)
* and precharge = (d0 + d3) nor(d1, d2). pair a is pair b with every phase inverted.

* pair b sensors
* weak n against strong p so that an output reads off only near its rail. the tail
* sensor's p is lvt to read the steering switch on within about 0.4 V of vdd.
* every sensor that is off in power-down takes its pull-up through cut, since the
* lvt sensor alone leaks about 1.1 uA at ff_hot
xstb_c tail_b_s cut vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstb_p on_tail_b tail_b_n tail_b_s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstb_n on_tail_b tail_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspb_c pre_b_s cut vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xspb_p on_pre_b pre_b_n pre_b_s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xspb_n on_pre_b pre_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair b reset
* four pmos in series so that it turns on late and off early. w=1 makes its rise
* slower than the tail sensor, so a steering switch that starts with it wins
xrb_p1 rst_b on_pre_b rst_b_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb_p2 rst_b_p1 on_tail_b rst_b_p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb_p3 rst_b_p2 d3 rst_b_p3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb_p4 rst_b_p3 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb_n1 rst_b on_pre_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb_n2 rst_b on_tail_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb_n3 rst_b d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb_n4 rst_b d0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair b steering request
xqb_n1 steer_req_b_n d1 steer_req_b_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_n2 steer_req_b_n d2 steer_req_b_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_n3 steer_req_b_n1 d0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_n4 steer_req_b_n1 d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_p1 steer_req_b_n_p1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_p2 steer_req_b_n d2 steer_req_b_n_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_p3 steer_req_b_n_p2 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_p4 steer_req_b_n d3 steer_req_b_n_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair b steering
xsb_p1 steer_b on_pre_b steer_b_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb_p2 steer_b_p1 rst_b steer_b_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb_p3 steer_b_p2 steer_req_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb_n1 steer_b on_pre_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb_n2 steer_b rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb_n3 steer_b steer_req_b_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb_oc steer_b_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsb_op tail_b_n steer_b steer_b_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb_on tail_b_n steer_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair b precharge request
xcb_n1 charge_req_b_n d2_n charge_req_b_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb_n2 charge_req_b_n1 d1_n charge_req_b_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb_n3 charge_req_b_n2 d0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb_n4 charge_req_b_n2 d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb_p1 charge_req_b_n d2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb_p2 charge_req_b_n d1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb_p3 charge_req_b_n_p1 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb_p4 charge_req_b_n d3 charge_req_b_n_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair b precharge
xpb_p1 charge_b on_tail_b charge_b_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_p2 charge_b_p1 rst_b charge_b_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_p3 charge_b_p2 charge_req_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_n1 charge_b on_tail_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb_n2 charge_b rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb_n3 charge_b charge_req_b_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb_op pre_b_n charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb_on pre_b_n charge_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair a sensors
* pair a is steered in power-down, so its tail sensor's series pmos is held on,
* only to match pair b
xsta_c tail_a_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsta_p on_tail_a tail_a_n tail_a_s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsta_n on_tail_a tail_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspa_c pre_a_s cut vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xspa_p on_pre_a pre_a_n pre_a_s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xspa_n on_pre_a pre_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair a reset
xra_p1 rst_a on_pre_a rst_a_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra_p2 rst_a_p1 on_tail_a rst_a_p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra_p3 rst_a_p2 d3_n rst_a_p3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra_p4 rst_a_p3 d0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra_n1 rst_a on_pre_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra_n2 rst_a on_tail_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra_n3 rst_a d3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra_n4 rst_a d0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair a steering request
xqa_n1 steer_req_a_n d1_n steer_req_a_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqa_n2 steer_req_a_n d2_n steer_req_a_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqa_n3 steer_req_a_n1 d0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqa_n4 steer_req_a_n1 d3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqa_p1 steer_req_a_n_p1 d1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqa_p2 steer_req_a_n d2_n steer_req_a_n_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqa_p3 steer_req_a_n_p2 d0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqa_p4 steer_req_a_n d3_n steer_req_a_n_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair a steering
* the driver's pull-up is off in power-down and goes through cut. pair b's has a
* series pmos held on to match
xsa_p1 steer_a on_pre_a steer_a_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa_p2 steer_a_p1 rst_a steer_a_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa_p3 steer_a_p2 steer_req_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa_n1 steer_a on_pre_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa_n2 steer_a rst_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa_n3 steer_a steer_req_a_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa_oc steer_a_s cut vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsa_op tail_a_n steer_a steer_a_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa_on tail_a_n steer_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair a precharge request
xca_n1 charge_req_a_n d2 charge_req_a_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca_n2 charge_req_a_n1 d1 charge_req_a_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca_n3 charge_req_a_n2 d0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca_n4 charge_req_a_n2 d3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca_p1 charge_req_a_n d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca_p2 charge_req_a_n d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca_p3 charge_req_a_n_p1 d0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca_p4 charge_req_a_n d3_n charge_req_a_n_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair a precharge
xpa_p1 charge_a on_tail_a charge_a_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa_p2 charge_a_p1 rst_a charge_a_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa_p3 charge_a_p2 charge_req_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa_n1 charge_a on_tail_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa_n2 charge_a rst_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa_n3 charge_a charge_req_a_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa_op pre_a_n charge_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa_on pre_a_n charge_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
