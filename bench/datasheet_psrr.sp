dial supply rejection against frequency, both ranges and static phases, zero input
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
.include bench/static_phase.spice
.include bench/datasheet_drive.spice
vdd vdd 0 dc {vdd} ac 1
.param phase=0 range_high=1
vclk clks 0 {phase*vdd}
isen vref iin dc 0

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
    let psrr_db = -db(v(out))
    wrdata psrr_{$state}.dat psrr_db
    meas ac psrr_100k find psrr_db at=100k
    echo "psrr_100khz_{$state}_db = $&psrr_100k"
  end
end
.endc
.end
