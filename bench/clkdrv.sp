dial_clkdrv sequence, interlock and supply current testbench
.include ip/dial_clkdrv.spice
.csparam vsup = {vdd}
* gear integration, because trapezoidal integration rings in the supply current
.option method=gear

* driver supply, on its own source so that its current can be read
vdrv vdd 0 {vdd}

* three normal periods, low runts and a 2 us stop while high, high runts and
* a 2 us stop while low, then one normal rise. the runts are 5, 10, 20 and
* 29 ns wide at the 50% points.
vclk clk_src 0 pwl(
+ 0 0 500n 0 505n {vdd} 1000n {vdd} 1005n 0
+ 1500n 0 1505n {vdd} 2000n {vdd} 2005n 0
+ 2500n 0 2505n {vdd} 3000n {vdd} 3005n 0
+ 3500n 0 3505n {vdd}
+ 3600n {vdd} 3605n 0 3610n {vdd}
+ 3700n {vdd} 3705n 0 3710n 0 3715n {vdd}
+ 3800n {vdd} 3805n 0 3820n 0 3825n {vdd}
+ 3900n {vdd} 3905n 0 3929n 0 3934n {vdd}
+ 6000n {vdd} 6005n 0
+ 6100n 0 6105n {vdd} 6110n 0
+ 6200n 0 6205n {vdd} 6210n {vdd} 6215n 0
+ 6300n 0 6305n {vdd} 6320n {vdd} 6325n 0
+ 6400n 0 6405n {vdd} 6429n {vdd} 6434n 0
+ 8500n 0 8505n {vdd})
rclk clk_src clk 200
vpd pd 0 0

.include bench/clkdrv_load.spice

.control
save v(rst_a) v(rst_b) v(tail_a_n) v(tail_b_n) v(pre_a_n) v(pre_b_n) i(vdrv)
tran 0.5n 8600n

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

* interlock over the whole run
let reset_steer = (on_ra and on_ta) + (on_rb and on_tb)
let pre_clash = (on_pa and (on_ra or on_ta)) + (on_pb and (on_rb or on_tb))
meas tran reset_steer_s integ reset_steer from=0 to=8600n
meas tran pre_clash_s integ pre_clash from=0 to=8600n
let overlap_ns = reset_steer_s*1e9
let pre_overlap_ns = pre_clash_s*1e9
echo "overlap_ns = $&overlap_ns"
echo "pre_overlap_ns = $&pre_overlap_ns"

* make-before-break over the normal periods
let both_open = (v(tail_a_n) gt half) and (v(tail_b_n) gt half)
meas tran both_open_s integ both_open from=400n to=3550n
let tail_open_ns = both_open_s*1e9
echo "tail_open_ns = $&tail_open_ns"

* two whole periods
meas tran idd_avg avg i(vdrv) from=1250n to=3250n
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
rusage time
.endc
.end
