dial ripple against a known pair offset difference, low range
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
xdut vdd 0 iin vref ibias clk rng out dial
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clks clk 200
vrng rngs 0 0
rrng rngs rng 10k
isen vref iin pwl(0 0 10u 0 10.01u 3u)

.control
set num_threads=1
save v(out)

* threshold shift on both units of pair a's inp side, in mV; the schematic
* names are needed, so this runs with --schematic
foreach shift 0 2 -2
  let delvto = $shift*1e-3
  alter @m.xdut.xota.xin.xap1.msky130_fd_pr__pfet_01v8[delvto] = $&delvto
  alter @m.xdut.xota.xin.xap2.msky130_fd_pr__pfet_01v8[delvto] = $&delvto
  tran 1n 24u
  meas tran ripple_zero pp v(out) from=8u to=10u
  meas tran ripple_full pp v(out) from=22u to=24u
  let worst = 1e3*max(ripple_zero, ripple_full)
  if $shift = 0
    echo "ripple_none_mvpp = $&worst"
  end
  if $shift = 2
    echo "ripple_plus_mvpp = $&worst"
  end
  if $shift = -2
    echo "ripple_minus_mvpp = $&worst"
  end
  destroy all
end
.endc
.end
