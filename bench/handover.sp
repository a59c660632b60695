dial input-stage handover, clocked, low range, zero input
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
isen vref iin dc 0

.control
save v(xdut.xota.xin.csa) v(xdut.xota.xin.csb)
tran 0.5n 6u
meas tran operating find v(xdut.xota.xin.csa) at=0.4u
let csa = v(xdut.xota.xin.csa)
let csb = v(xdut.xota.xin.csb)
let conducting = (csa + csb + abs(csa - csb))/2
let dip = conducting - operating
let dead = dip lt -0.1
meas tran dead_time integ dead from=2u to=6u
meas tran worst_dip min dip from=2u to=6u
let dead_ns = dead_time*1e9
let dip_mv = -worst_dip*1e3
echo "dead_ns = $&dead_ns"
echo "source_dip_mv = $&dip_mv"
.endc
.end
