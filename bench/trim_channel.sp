dial low-range ripple with the trim code found in static phases
.include @header@
.include @netlist@
.include @root@/ip/dial_ota.spice
.include @root@/ip/dial.spice
.include @root@/bench/fixture.spice
.include @root@/bench/static_phase.spice
.param phase=0

xdut vdd 0 iin vref ibias clk rng pd trim0 trim1 trim2 trim3 trim4 trim5 out dial
vdd vdd 0 {vdd}
vrng rngs 0 0
rrng rngs rng 10k
vpds pds 0 0
rpd pds pd 10k

* the clock holds the phase in the operating points and runs in the transient,
* whose initial point is pair a's
vclk clks clk_hold pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
vhold clk_hold 0 {phase*vdd}
rclk clks clk 200

* zero input, then full scale from 10 us as in the ripple bench
isen vref iin pwl(0 0 10u 0 10.01u 3u)
.end
