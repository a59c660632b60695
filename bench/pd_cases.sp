dial power-down cases: a pd pulse during an overload, with the clock stopped at either level, and 3 uA on the high range in power-down
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
xdut vdd 0 iin vref ibias clk rng pd trim0 trim1 trim2 trim3 trim4 trim5 out dial
.param clk_low=0 clk_high=1 i_over=3u t_over=120u pd_on=60u pd_off=80u
vdd vdd 0 {vdd}
vclk clks 0 pulse({clk_low*vdd} {clk_high*vdd} 0.5u 5n 5n 495n 1u)
rclk clks clk 200
vrng rngs 0 {vdd}
rrng rngs rng 10k
vpds pds 0 pwl(0 0 {pd_on} 0 {pd_on + 5n} {vdd} {pd_off} {vdd} {pd_off + 5n} 0)
rpd pds pd 10k
isen vref iin pwl(0 90n 20u 90n 20.01u {i_over} {t_over} {i_over} {t_over + 10n} 90n)

.control
save v(clk) v(out) v(iin) v(vref) v(xdut.xfb.fh) v(xdut.xfb.fl) v(xdut.xota.xin.csa) v(xdut.xota.xin.csb)

* a pd pulse during an overload, clock running
alterparam i_over = 3u
alterparam t_over = 120u
alterparam pd_on = 60u
alterparam pd_off = 80u
reset
tran 20n 240u
meas tran before avg v(out) from=15u to=20u
meas tran after avg v(out) from=235u to=240u
let return_mv = 1e3*abs(after - before)
echo "overload_return_mv = $&return_mv"
destroy all

* a pd pulse with the clock stopped low and high, 30% of full scale
foreach level 0 1
  alterparam clk_low = $level
  alterparam clk_high = $level
  alterparam i_over = 90n
  alterparam pd_on = 20u
  alterparam pd_off = 40u
  reset
  tran 20n 140u
  meas tran before avg v(out) from=15u to=20u
  meas tran after avg v(out) from=135u to=140u
  let return_mv = 1e3*abs(after - before)
  meas tran clk_level avg v(clk) from=15u to=20u
  if $level = 0
    echo "stopped_low_clk_v = $&clk_level"
    echo "stopped_low_out_v = $&before"
    echo "stopped_low_return_mv = $&return_mv"
  else
    echo "stopped_high_clk_v = $&clk_level"
    echo "stopped_high_out_v = $&before"
    echo "stopped_high_return_mv = $&return_mv"
  end
  destroy all
end

* 3 uA on the high range in power-down, clock running
alterparam clk_low = 0
alterparam clk_high = 1
alterparam i_over = 3u
alterparam t_over = 60u
alterparam pd_on = 1u
alterparam pd_off = 60u
reset
tran 20n 50u
meas tran inn_peak max v(iin) from=30u to=50u
meas tran fh_peak max v(xdut.xfb.fh) from=30u to=50u
meas tran fl_peak max v(xdut.xfb.fl) from=30u to=50u
let gate_well_a = v(iin) - v(xdut.xota.xin.csa)
let gate_well_b = v(iin) - v(xdut.xota.xin.csb)
meas tran gate_well_a_peak max gate_well_a from=30u to=50u
meas tran gate_well_b_peak max gate_well_b from=30u to=50u
echo "pd_over_inn_v = $&inn_peak"
echo "pd_over_fh_v = $&fh_peak"
echo "pd_over_fl_v = $&fl_peak"
echo "pd_over_gate_well_a_v = $&gate_well_a_peak"
echo "pd_over_gate_well_b_v = $&gate_well_b_peak"
.endc
.end
