dial range ratio at 30% of full scale, static phases, operating points
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
.include bench/static_phase.spice
.include bench/channel_drive.spice
.param phase=0 range_high=1 iin_dc=0
vdd vdd 0 {vdd}
vclk clks 0 {phase*vdd}
isen vref iin dc {iin_dc}

.control
foreach phase 0 1
  alterparam phase = $phase

  alterparam range_high = 1
  alterparam iin_dc = 0
  reset
  op
  let level = v(out)
  set high_zero = $&level
  let offset = 1000*(v(iin) - v(vref))
  if $phase eq 0
    echo "input_offset_a_mv = $&offset"
  else
    echo "input_offset_b_mv = $&offset"
  end
  alterparam iin_dc = 90e-9
  reset
  op
  let level = v(out)
  set high_step = $&level

  alterparam range_high = 0
  alterparam iin_dc = 0
  reset
  op
  let level = v(out)
  set low_zero = $&level
  alterparam iin_dc = 900e-9
  reset
  op
  let level = v(out)
  set low_step = $&level

  let ratio = 10*($high_zero - $high_step)/($low_zero - $low_step)
  echo "ratio = $&ratio"
end
.endc
.end
