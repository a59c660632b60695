whole channel in each static phase: offsets, transimpedance, supply transfer, input noise
.include @header@
.include @netlist@
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
.include bench/static_phase.spice
.include bench/channel_drive.spice
.param phase=0 range_high=1
vdd vdd 0 dc {vdd} ac 0
vclk clks 0 {phase*vdd}
isen vref iin dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
save v(out) v(iin) i(vrefs)
foreach range 1 0
  foreach phase 0 1
    alterparam range_high = $range
    alterparam phase = $phase
    reset
    op
    let offset = v(iin) - 0.45
    echo "offset_$range$phase = $&offset"
    let vref_sink = i(vrefs)
    echo "vref_sink_$range$phase = $&vref_sink"

    alter @isen[acmag] = 1
    ac dec 20 1 10meg
    wrdata channel_gain_{$range}{$phase}.txt v(out)
    destroy
    alter @isen[acmag] = 0

    alter @vdd[acmag] = 1
    ac dec 20 1 10meg
    wrdata channel_supply_{$range}{$phase}.txt v(out)
    destroy
    alter @vdd[acmag] = 0

    if $range = 1
      noise v(out) isen dec 20 1 10k
      let total = sqrt(inoise_total)
      echo "in_total_$phase = $&total"
      setplot noise1
      wrdata channel_noise_{$phase}.txt inoise_spectrum
      destroy all
    end
  end
end
.endc
.end
