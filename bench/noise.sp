dial input noise current, high range, duty-weighted over the static phases
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
.include bench/static_phase.spice
xdut vdd 0 iin vref ibias clk rng pd trim0 trim1 trim2 trim3 trim4 trim5 out dial
.param phase=0
vdd vdd 0 {vdd}
vclk clks 0 {phase*vdd}
rclk clks clk 200
vrng rngs 0 {vdd}
rrng rngs rng 10k
vpds pds 0 0
rpd pds pd 10k
isen vref iin dc 0 ac 1

.control
foreach phase 0 1
  alterparam phase = $phase
  reset
  noise v(out) isen dec 20 1 10k
  let total = inoise_total/1e-12
  set phase_$phase = $&total
  echo "in_phase_pa = $&total"
end
let weighted = sqrt(0.5*$phase_0^2 + 0.5*$phase_1^2)
echo "in_high_pa = $&weighted"
.endc
.end
