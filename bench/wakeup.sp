dial wake-up, pd falling with the clock running, 30% of full scale on each range
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/pd_fixture.spice
.param range_high=1 iin_dc=90n
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
vpds pds 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)

.control
save v(out)
foreach range 1 0
  alterparam range_high = $range
  let idc = 90e-9 + (1 - $range)*810e-9
  alterparam iin_dc = $&idc

  * the high range settles in about 12 time constants of 13 us, the low range
  * in a tenth of that once the bias and the replica reservoir are up
  let stop = 40e-6 + 90e-6*$range
  reset
  tran 20n $&stop

  * final level over the last five periods, 1% of the 300 mV full scale
  let from = stop - 5e-6
  meas tran final avg v(out) from=$&from to=$&stop
  let band = abs(v(out) - final) - 3e-3
  meas tran settled when band=0 fall=last
  let wake_us = (settled - 5e-6)*1e6
  echo "wake_us = $&wake_us"
  destroy all
end
.endc
.end
