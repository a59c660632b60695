dial_clkdrv interlock against one runt of each polarity, width runt_ns at the 50% points
.include ip/dial_clkdrv.spice
.csparam vsup = {vdd}
* gear integration, as in the clkdrv bench
.option method=gear
.param runt_ns = 5

vdrv vdd 0 {vdd}
vaux aux 0 {vdd}
vhigh high 0 1.3
vref ref 0 0.45

* one normal period, then a low runt while clk is high and a high runt while
* clk is low. the runt edges take 2 ns, so its width at the 50% points is the
* flat part plus 2 ns
vclk clk_src 0 pwl(
+ 0 0 500n 0 505n {vdd} 1000n {vdd} 1005n 0 1500n 0 1505n {vdd}
+ 2000n {vdd} 2002n 0 {2002n + (runt_ns - 2)*1n} 0 {2004n + (runt_ns - 2)*1n} {vdd}
+ 2500n {vdd} 2505n 0
+ 3000n 0 3002n {vdd} {3002n + (runt_ns - 2)*1n} {vdd} {3004n + (runt_ns - 2)*1n} 0
+ 3500n 0)
rclk clk_src clk 200

xdut vdd 0 clk rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n dial_clkdrv

* switch gates as loads, as in the clkdrv bench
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

.control
save v(rst_a) v(rst_b) v(tail_a_n) v(tail_b_n) v(pre_a_n) v(pre_b_n)
tran 0.5n 3500n 1900n

* the thresholds of the clkdrv bench
let on_ra = v(rst_a) gt 0.25*vsup
let on_rb = v(rst_b) gt 0.25*vsup
let on_ta = v(tail_a_n) lt 0.75*vsup
let on_tb = v(tail_b_n) lt 0.75*vsup
let on_pa = v(pre_a_n) lt 0.75*vsup
let on_pb = v(pre_b_n) lt 0.75*vsup
let reset_steer = (on_ra and on_ta) + (on_rb and on_tb)
let pre_clash = (on_pa and (on_ra or on_ta)) + (on_pb and (on_rb or on_tb))
meas tran reset_steer_s integ reset_steer from=1900n to=3500n
meas tran pre_clash_s integ pre_clash from=1900n to=3500n
let overlap_ns = reset_steer_s*1e9
let pre_overlap_ns = pre_clash_s*1e9
echo "overlap_ns = $&overlap_ns"
echo "pre_overlap_ns = $&pre_overlap_ns"

* the steering delay after the normal clk fall, where mismatch shows
let half = vsup/2
meas tran hand_s trig v(tail_a_n) val=$&half fall=1 td=2450n targ v(tail_b_n) val=$&half rise=1 td=2450n
let td_ns = hand_s*1e9
echo "td_ns = $&td_ns"
.endc
.end
