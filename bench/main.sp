dial main function, supply ramp and running clock, both ranges at 30% and 100% of full scale
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
xdut vdd 0 iin vref ibias clk rng pd trim0 trim1 trim2 trim3 trim4 trim5 out dial
vdd vdd 0 pwl(0 0 5u {vdd})
vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clks clk 200
vrng rngs 0 pwl(0 {vdd} 269u {vdd} 269.005u 0)
rrng rngs rng 10k
vpds pds 0 0
rpd pds pd 10k

* each level is read after 5.3 time constants of its range at the slowest rc
* corner, counted from the end of the supply ramp for the first
isen vref iin pwl(0 0 93u 0 93.01u 90n 181u 90n 181.01u 300n 270u 300n 270.01u 900n
+ 281u 900n 281.01u 3u 292u 3u 292.01u 0)

.control
save v(out)
tran 20n 303u
meas tran high_zero avg v(out) from=91u to=93u
meas tran high_30 avg v(out) from=179u to=181u
meas tran high_100 avg v(out) from=267u to=269u
meas tran low_30 avg v(out) from=279u to=281u
meas tran low_100 avg v(out) from=290u to=292u
meas tran low_zero avg v(out) from=301u to=303u

let error_high_30 = 100*((high_zero - high_30)/(90e-9*1e6) - 1)
let error_high_100 = 100*((high_zero - high_100)/(300e-9*1e6) - 1)
let error_low_30 = 100*((low_zero - low_30)/(900e-9*1e5) - 1)
let error_low_100 = 100*((low_zero - low_100)/(3e-6*1e5) - 1)
let gain_high_mohm = (high_zero - high_100)/300e-9/1e6
let gain_low_kohm = (low_zero - low_100)/3e-6/1e3
echo "error_high_30_pct = $&error_high_30"
echo "error_high_100_pct = $&error_high_100"
echo "error_low_30_pct = $&error_low_30"
echo "error_low_100_pct = $&error_low_100"
echo "gain_high_mohm = $&gain_high_mohm"
echo "gain_low_kohm = $&gain_low_kohm"
echo "out_zero_high_v = $&high_zero"
echo "out_full_high_v = $&high_100"
echo "out_zero_low_v = $&low_zero"
echo "out_full_low_v = $&low_100"
let worst = abs(error_high_30)
if abs(error_high_100) gt worst
  let worst = abs(error_high_100)
end
if abs(error_low_30) gt worst
  let worst = abs(error_low_30)
end
if abs(error_low_100) gt worst
  let worst = abs(error_low_100)
end
echo "gain_error_pct = $&worst"
.endc
.end
