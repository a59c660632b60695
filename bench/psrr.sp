dial supply rejection at 100 kHz, static phases, zero and full-scale input
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
.include bench/static_phase.spice
.include bench/channel_drive.spice
.param phase=0 range_high=1 iin_dc=0
vdd vdd 0 dc {vdd} ac 1
vclk clks 0 {phase*vdd}
isen vref iin dc {iin_dc}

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
      ac lin 1 100k 100k
      let rej = -vdb(out)
      if $range = 1
        echo "psrr_high_db = $&rej"
      else
        echo "psrr_low_db = $&rej"
      end
      destroy
    end
  end
end
.endc
.end
