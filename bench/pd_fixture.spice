* the fixture of bench/fixture.spice for the power-down benches. The bias
* current comes from a supply of its own, so that vdd carries the channel
* alone, and the channel's vref pin is on a meter of its own.
xdut vdd 0 iin vref_pin ibias clk rng pd trim0 trim1 trim2 trim3 trim4 trim5 out dial
vpin vref vref_pin 0
vrefs vrefs 0 0.45
rrefs vrefs vref 100
vbias vbias 0 {vdd}
ib vbias ibias 10u
rib vbias ibias 10meg
rclk clks clk 200
vrng rngs 0 {range_high*vdd}
rrng rngs rng 10k
rpd pds pd 10k

* sensor and load
isen vref iin dc {iin_dc}
csen iin vref 10p
rsen iin vref 10meg noisy=0
cl out 0 2p

.include trim_code.spice
