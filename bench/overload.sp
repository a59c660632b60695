dial overload recovery, 3 uA on the low range, range to high, then 300 nA
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
xdut vdd 0 iin vref ibias clk rng pd trim0 trim1 trim2 trim3 trim4 trim5 out dial
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clks clk 200
vrng rngs 0 pwl(0 0 20u 0 20.005u {vdd})
rrng rngs rng 10k
vpds pds 0 0
rpd pds pd 10k
isen vref iin pwl(0 0 1u 0 1.01u 3u 30u 3u 30.01u 300n)

.control
save v(iin) v(vref) v(out) v(xdut.vota) v(xdut.xota.xin.csb)
tran 20n 230u
meas tran inn_peak max v(iin) from=20u to=230u
let gate_well = v(iin) - v(xdut.xota.xin.csb)
meas tran gate_well_peak max gate_well from=20u to=230u
let clamp_level = v(iin) - v(vref)
meas tran clamp_hold_v avg clamp_level from=25u to=30u
meas tran vota_hold_v avg v(xdut.vota) from=25u to=30u
meas tran final avg v(out) from=220u to=230u
let settle_band = abs(v(out) - final) - 0.01*0.3
meas tran settled when settle_band=0 fall=last
let recovery = (settled - 30e-6)*1e6
echo "inn_peak_v = $&inn_peak"
echo "gate_well_peak_v = $&gate_well_peak"
echo "clamp_hold_v = $&clamp_hold_v"
echo "vota_hold_v = $&vota_hold_v"
echo "recovery_us = $&recovery"
.endc
.end
