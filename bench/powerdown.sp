dial currents in power-down, clock running, 30% of full scale on each range
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/pd_fixture.spice
.param range_high=1 iin_dc=90n
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
vpds pds 0 {vdd}

.control
save i(vdd) i(vpin) i(vbias) v(iin) v(vref) v(out)
foreach range 1 0
  alterparam range_high = $range
  let idc = 90e-9 + (1 - $range)*810e-9
  alterparam iin_dc = $&idc
  reset
  tran 10n 6u

  * four whole clock periods
  meas tran idd avg i(vdd) from=2u to=6u
  meas tran ipin avg i(vpin) from=2u to=6u
  meas tran ibias_pin avg i(vbias) from=2u to=6u
  meas tran inn avg v(iin) from=2u to=6u
  meas tran ref avg v(vref) from=2u to=6u
  meas tran out_level avg v(out) from=2u to=6u

  * the sensor's own current returns through the channel to vref, so it is
  * taken out: what the sensor draws from vref, less its resistor's return
  let sensor = idc - (inn - ref)/10e6
  let pd_idd_na = -1e9*idd
  let pd_vref_na = 1e9*abs(ipin + sensor)
  let pd_ibias_ua = -1e6*ibias_pin
  let inn_mv = 1e3*(inn - ref)
  echo "pd_idd_na = $&pd_idd_na"
  echo "pd_vref_na = $&pd_vref_na"
  echo "pd_ibias_ua = $&pd_ibias_ua"
  echo "pd_inn_mv = $&inn_mv"
  echo "pd_out_v = $&out_level"
  destroy all
end
.endc
.end
