dial_clkdrv sequence, interlock, power-down and supply current testbench
.include ip/dial_clkdrv.spice
.csparam vsup = {vdd}
* gear integration, because trapezoidal integration rings in the supply current
.option method=gear

* driver supply, on its own source so that its current can be read
vdrv vdd 0 {vdd}

* three normal periods, low runts and a stop while high, high runts and a stop
* while low, then a running clock with a 10 ns high runt at 7600 ns. the runts
* are 5, 10, 20 and 29 ns wide at the 50% points.
vclk clk_src 0 pwl(
+ 0 0 500n 0 505n {vdd} 1000n {vdd} 1005n 0
+ 1500n 0 1505n {vdd} 2000n {vdd} 2005n 0
+ 2500n 0 2505n {vdd} 3000n {vdd} 3005n 0
+ 3500n 0 3505n {vdd}
+ 3600n {vdd} 3605n 0 3610n {vdd}
+ 3700n {vdd} 3705n 0 3710n 0 3715n {vdd}
+ 3800n {vdd} 3805n 0 3820n 0 3825n {vdd}
+ 3900n {vdd} 3905n 0 3929n 0 3934n {vdd}
+ 4300n {vdd} 4305n 0
+ 4400n 0 4405n {vdd} 4410n 0
+ 4500n 0 4505n {vdd} 4510n {vdd} 4515n 0
+ 4600n 0 4605n {vdd} 4620n {vdd} 4625n 0
+ 4700n 0 4705n {vdd} 4729n {vdd} 4734n 0
+ 5000n 0 5005n {vdd} 5500n {vdd} 5505n 0
+ 6000n 0 6005n {vdd} 6500n {vdd} 6505n 0
+ 7000n 0 7005n {vdd} 7500n {vdd} 7505n 0
+ 7600n 0 7605n {vdd} 7610n {vdd} 7615n 0
+ 8000n 0 8005n {vdd})
rclk clk_src clk 200

* power-down on and off while clk is stopped high, on 3 ns after a rise and
* off 3 ns before a fall, on while clk is low and off 3 ns before a rise, on
* within the runt at 7600 ns and off 3 ns after a rise
vpd pd_src 0 pwl(
+ 0 0 3980n 0 3985n {vdd} 4200n {vdd} 4205n 0
+ 5003n 0 5008n {vdd} 6497n {vdd} 6502n 0
+ 6750n 0 6755n {vdd} 6997n {vdd} 7002n 0
+ 7605n 0 7610n {vdd} 8003n {vdd} 8008n 0)
rpd pd_src pd 10k

.include bench/clkdrv_load.spice

.control
save v(rst_a) v(rst_b) v(tail_a_n) v(tail_b_n) v(pre_a_n) v(pre_b_n) i(vdrv)
tran 0.5n 8150n

let half = vsup/2
let on_ra = v(rst_a) gt 0.25*vsup
let on_rb = v(rst_b) gt 0.25*vsup
let on_ta = v(tail_a_n) lt 0.75*vsup
let on_tb = v(tail_b_n) lt 0.75*vsup
let on_pa = v(pre_a_n) lt 0.75*vsup
let on_pb = v(pre_b_n) lt 0.75*vsup

* delays on two normal rises and the mirrored delays on two normal falls
meas tran rise1_rt trig v(rst_b) val=$&half fall=1 td=1400n targ v(tail_b_n) val=$&half fall=1 td=1400n
meas tran rise1_tt trig v(tail_b_n) val=$&half fall=1 td=1400n targ v(tail_a_n) val=$&half rise=1 td=1400n
meas tran rise2_rt trig v(rst_b) val=$&half fall=1 td=2400n targ v(tail_b_n) val=$&half fall=1 td=2400n
meas tran rise2_tt trig v(tail_b_n) val=$&half fall=1 td=2400n targ v(tail_a_n) val=$&half rise=1 td=2400n
meas tran fall1_rt trig v(rst_a) val=$&half fall=1 td=1900n targ v(tail_a_n) val=$&half fall=1 td=1900n
meas tran fall1_tt trig v(tail_a_n) val=$&half fall=1 td=1900n targ v(tail_b_n) val=$&half rise=1 td=1900n
meas tran fall2_rt trig v(rst_a) val=$&half fall=1 td=2900n targ v(tail_a_n) val=$&half fall=1 td=2900n
meas tran fall2_tt trig v(tail_a_n) val=$&half fall=1 td=2900n targ v(tail_b_n) val=$&half rise=1 td=2900n
foreach name rise1_rt rise1_tt rise2_rt rise2_tt fall1_rt fall1_tt fall2_rt fall2_tt
  let td_ns = {$name}*1e9
  echo "td_ns = $&td_ns"
end

* clock-stopped-low state at the end of the long power-down: pair a steered,
* pair b at vref, both precharges off
meas tran ra_pd find v(rst_a) at=6300n
meas tran rb_pd find v(rst_b) at=6300n
meas tran ta_pd find v(tail_a_n) at=6300n
meas tran tb_pd find v(tail_b_n) at=6300n
meas tran pa_pd find v(pre_a_n) at=6300n
meas tran pb_pd find v(pre_b_n) at=6300n
compose pd_outputs values $&ra_pd $&rb_pd $&ta_pd $&tb_pd $&pa_pd $&pb_pd
compose pd_levels values 0 $&vsup 0 $&vsup $&vsup $&vsup
let pd_state_mv = vecmax(abs(pd_outputs - pd_levels))*1e3
echo "pd_state_mv = $&pd_state_mv"

* driver current in power-down, one whole period with clk running
meas tran pd_idd_avg avg i(vdrv) from=5300n to=6300n
let pd_idd_na = -pd_idd_avg*1e9
echo "pd_idd_na = $&pd_idd_na"

* the interlock rows are printed only once power-down has reached the
* clock-stopped-low state, so that a wrong power-down state fails them
if pd_state_mv lt 100*vsup
  let reset_steer = (on_ra and on_ta) + (on_rb and on_tb)
  let pre_clash = (on_pa and (on_ra or on_ta)) + (on_pb and (on_rb or on_tb))
  meas tran reset_steer_s integ reset_steer from=0 to=8150n
  meas tran pre_clash_s integ pre_clash from=0 to=8150n
  let overlap_ns = reset_steer_s*1e9
  let pre_overlap_ns = pre_clash_s*1e9
  echo "overlap_ns = $&overlap_ns"
  echo "pre_overlap_ns = $&pre_overlap_ns"

  * make-before-break over the normal periods and the power-down edges. a runt
  * can open the tail, and a power-down edge within a runt leaves a runt, so
  * the runt at 7600 ns is left out as the clk runts are
  let both_open = (v(tail_a_n) gt half) and (v(tail_b_n) gt half)
  meas tran open_normal_s integ both_open from=400n to=3550n
  meas tran open_pd_s integ both_open from=4900n to=7550n
  meas tran open_late_s integ both_open from=7900n to=8150n
  let tail_open_ns = (open_normal_s + open_pd_s + open_late_s)*1e9
  echo "tail_open_ns = $&tail_open_ns"
else
  echo "error: power-down did not reach the clock-stopped-low state, no interlock figures"
end

* two whole periods
meas tran idd_avg avg i(vdrv) from=1250n to=3250n
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
rusage time
.endc
.end
