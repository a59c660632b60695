dial_clkdrv interlock against runts of ten widths from runt_from in 0.05 ns steps
.include ip/dial_clkdrv.spice
.csparam vsup = {vdd}
.csparam runt_first = {runt_from}
* gear integration, as in the clkdrv bench
.option method=gear
.param runt_from = 5 runt_ns = 5

vdrv vdd 0 {vdd}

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
vpd pd 0 0

.include bench/clkdrv_load.spice

.control
save v(rst_a) v(rst_b) v(tail_a_n) v(tail_b_n) v(pre_a_n) v(pre_b_n)
let half = vsup/2
foreach step 0 1 2 3 4 5 6 7 8 9
  let width = runt_first + 0.05*$step
  alterparam runt_ns = $&width
  reset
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
  echo "runt of $&width ns"
  echo "overlap_ns = $&overlap_ns"
  echo "pre_overlap_ns = $&pre_overlap_ns"

  * the steering delay after the normal clk fall, where mismatch shows
  meas tran hand_s trig v(tail_a_n) val=$&half fall=1 td=2450n targ v(tail_b_n) val=$&half rise=1 td=2450n
  let td_ns = hand_s*1e9
  echo "td_ns = $&td_ns"
end
.endc
.end
