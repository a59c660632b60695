dial output ripple on the low range with the clock running, zero and full-scale input
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
.include bench/channel_drive.spice
.param range_high=0
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
isen vref iin pwl(0 0 10u 0 10.01u 3u)

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vrefs)
tran 1n 24u
wrdata ripple.dat v(out)

* the last three clock periods before the step and before the end
meas tran zero_pp pp v(out) from=7u to=10u
meas tran full_pp pp v(out) from=21u to=24u
meas tran zero_mean avg v(out) from=7u to=10u
meas tran full_mean avg v(out) from=21u to=24u
let zero_mv = zero_pp*1e3
let full_mv = full_pp*1e3
echo "ripple_zero_mvpp = $&zero_mv"
echo "ripple_full_mvpp = $&full_mv"
echo "out_zero_v = $&zero_mean"
echo "out_full_v = $&full_mean"

* average current into the reference pin, the sensor's own current excluded
meas tran vref_zero avg i(vrefs) from=7u to=10u
meas tran vref_full avg i(vrefs) from=21u to=24u
let vref_zero_ua = vref_zero*1e6
let vref_full_ua = vref_full*1e6 + 3
echo "vref_sink_zero_ua = $&vref_zero_ua"
echo "vref_sink_full_ua = $&vref_full_ua"
.endc
.end
