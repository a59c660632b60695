* the channel with its clock, range select and power-down fed through their source
* impedances, power-down held low.
* the deck sets range_high and drives clks
xdut vdd 0 iin vref ibias clk rng pd trim0 trim1 trim2 trim3 trim4 trim5 out dial
rclk clks clk 200
vrng rngs 0 {range_high*vdd}
rrng rngs rng 10k
vpds pds 0 0
rpd pds pd 10k
