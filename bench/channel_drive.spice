* the channel with its clock and range select fed through their source impedances.
* the deck sets range_high and drives clks
xdut vdd 0 iin vref ibias clk rng out dial
rclk clks clk 200
vrng rngs 0 {range_high*vdd}
rrng rngs rng 10k
