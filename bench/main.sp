dial main function, supply ramp and running clock, both ranges at 30% and 100% of full scale
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
xdut vdd 0 iin vref ibias clk rng pd out dial
vdd vdd 0 pwl(0 0 5u {vdd})
vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clks clk 200
vrng rngs 0 pwl(0 {vdd} 203u {vdd} 203.005u 0)
rrng rngs rng 10k
vpds pds 0 0
rpd pds pd 10k

* each plateau settles 5.3 time constants before its two-period average
isen vref iin pwl(0 0 71u 0 71.01u 90n 137u 90n 137.01u 300n 204u 300n 204.01u 900n
+ 213u 900n 213.01u 3u 222u 3u 222.01u 0)

.control
save v(out)
tran 2n 231u
meas tran high_zero avg v(out) from=69u to=71u
meas tran high_30 avg v(out) from=135u to=137u
meas tran high_100 avg v(out) from=201u to=203u
meas tran low_30 avg v(out) from=211u to=213u
meas tran low_100 avg v(out) from=220u to=222u
meas tran low_zero avg v(out) from=229u to=231u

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
