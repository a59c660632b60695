dial transimpedance against frequency, both ranges and static phases, zero input
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
.include bench/static_phase.spice
.include bench/datasheet_drive.spice
.param phase=0 range_high=1
vdd vdd 0 {vdd}
vclk clks 0 {phase*vdd}
isen vref iin dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(out)
set ranges = ( low high )
set pairs = ( a b )
foreach range_high 1 0
  foreach phase 0 1
    let range = $range_high + 1
    let pair = $phase + 1
    set state = {$ranges[$&range]}_{$pairs[$&pair]}
    alterparam range_high = $range_high
    alterparam phase = $phase
    reset
    ac dec 20 10 10meg
    let zt_ohm = mag(v(out))
    wrdata transimpedance_{$state}.dat zt_ohm

    * figures at 100 Hz and the -3 dB point
    meas ac zt_100 find zt_ohm at=100
    let droop_db = db(zt_ohm/zt_100)
    meas ac f3 when droop_db=-3 fall=1
    let zt_kohm = zt_100/1e3
    let bw_khz = f3/1e3
    echo "zt_100hz_{$state}_kohm = $&zt_kohm"
    echo "bw_{$state}_khz = $&bw_khz"

    * largest difference between the phases over the sweep
    if $phase = 0
      set first = $curplot
    else
      let split = vecmax(abs(db(zt_ohm) - db({$first}.zt_ohm)))
      echo "phase_split_{$ranges[$&range]}_db = $&split"
    end
  end
end
.endc
.end
