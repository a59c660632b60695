dial_clamp current from vref in normal operation, and its closing time when vota falls to vss
.include ip/dial_clamp.spice
vdd vdd 0 {vdd}

* pbias from a diode of four lvt units at 10 uA, as in the channel
xbias1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbias2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbias3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbias4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ibias pbias 0 10u

* inn held 4 mV above and below vref, vota at its lowest normal level; each
* clamp has its own vref source, which carries nothing but the clamp's pin
vref_above ref_above 0 0.45
vinn_above inn_above 0 0.454
xabove vdd 0 pbias inn_above ref_above vota_normal vdd dial_clamp
vref_below ref_below 0 0.45
vinn_below inn_below 0 0.446
xbelow vdd 0 pbias inn_below ref_below vota_normal vdd dial_clamp
vnormal vota_normal 0 0.085

* closing: vota falls from its normal level to vss in 20 ns at 2 us, with
* inn held 0.5 V above vref, above the clamp's level at 2.3 uA at every corner
vref_close ref_close 0 0.45
vinn_close inn_close 0 0.95
xclose vdd 0 pbias inn_close ref_close vota_step vdd dial_clamp
vstep vota_step 0 pwl(0 0.085 2u 0.085 2.02u 0)

.control
set num_threads=1
save i(vref_above) i(vref_below) i(vinn_close)
tran 2n 3u

* vref current over the microsecond before the step
meas tran above avg i(vref_above) from=1u to=2u
meas tran below avg i(vref_below) from=1u to=2u
let vref_current_na = 0.5e9*(abs(above) + abs(below) + abs(abs(above) - abs(below)))
echo "vref_current_na = $&vref_current_na"

* from the start of the step to the clamp sinking the overload, 2.3 uA
let sink = -i(vinn_close)
meas tran closed when sink=2.3u rise=1 from=2u
let closing_us = 1e6*(closed - 2e-6)
echo "closing_us = $&closing_us"
.endc
.end
