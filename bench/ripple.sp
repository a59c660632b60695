dial clock-rate output ripple, low range, zero and full-scale input
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
xdut vdd 0 iin vref ibias clk rng pd trim0 trim1 trim2 trim3 trim4 trim5 out dial
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clks clk 200
vrng rngs 0 0
rrng rngs rng 10k
vpds pds 0 0
rpd pds pd 10k
isen vref iin pwl(0 0 10u 0 10.01u 3u)

.control
save v(out)
tran 10n 24u
meas tran ripple_zero pp v(out) from=8u to=10u
meas tran ripple_full pp v(out) from=22u to=24u
let zero_mv = ripple_zero*1e3
let full_mv = ripple_full*1e3
echo "ripple_low_mvpp = $&zero_mv"
echo "ripple_low_mvpp = $&full_mv"
.endc
.end
