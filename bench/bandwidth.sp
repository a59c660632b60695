dial bandwidth from the sensor current, static phases, zero and full-scale input
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
.include bench/static_phase.spice
.include bench/channel_drive.spice
.param phase=0 range_high=1 iin_dc=0
vdd vdd 0 {vdd}
vclk clks 0 {phase*vdd}
isen vref iin dc {iin_dc} ac 1

.control
save v(out)
foreach range 1 0
  foreach phase 0 1
    foreach level 0 1
      alterparam range_high = $range
      alterparam phase = $phase
      let full = 3e-6 - $range*2.7e-6
      let idc = $level*full
      alterparam iin_dc = $&idc
      reset
      ac dec 20 100 10meg
      meas ac g0 find vdb(out) at=100
      let gnorm = vdb(out) - g0
      meas ac f3 when gnorm=-3 fall=1
      let bwk = f3/1e3
      if $range = 1
        echo "bw_high_khz = $&bwk"
      else
        echo "bw_low_khz = $&bwk"
      end
      destroy
    end
  end
end
.endc
.end
