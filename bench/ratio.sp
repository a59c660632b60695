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
* a reset reloads the whole netlist, so only the phase change takes one (the
* clock level and the nodeset follow the phase), and the levels within a phase
* move the sources with alter. the plain newton start fails at nearly every
* level here, so noopiter goes straight to gmin stepping
option noopiter
foreach phase 0 1
  if $phase gt 0
    alterparam phase = $phase
    reset
    option noopiter
  end

  op
  let level = v(out)
  set high_zero = $&level
  let offset = 1000*(v(iin) - v(vref))
  if $phase eq 0
    echo "input_offset_a_mv = $&offset"
  else
    echo "input_offset_b_mv = $&offset"
  end
  alter isen dc = 90e-9
  op
  let level = v(out)
  set high_step = $&level

  alter vrng dc = 0
  alter isen dc = 0
  op
  let level = v(out)
  set low_zero = $&level
  alter isen dc = 900e-9
  op
  let level = v(out)
  set low_step = $&level

  let ratio = 10*($high_zero - $high_step)/($low_zero - $low_step)
  echo "ratio = $&ratio"
end
.endc
.end
