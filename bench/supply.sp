dial supply current over whole clock periods, high range, zero input
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
xdut vdd 0 iin vref ibias clk rng pd trim0 trim1 trim2 trim3 trim4 trim5 out dial
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clks clk 200
vrng rngs 0 {vdd}
rrng rngs rng 10k
vpds pds 0 0
rpd pds pd 10k
isen vref iin dc 0

.control
save i(vdd) i(vrefs)
tran 1n 10u
meas tran supply avg i(vdd) from=4u to=9u
meas tran reference avg i(vrefs) from=4u to=9u
let idd = -supply*1e6
let iref = reference*1e6
echo "idd_ua = $&idd"
echo "iref_sink_ua = $&iref"
.endc
.end
