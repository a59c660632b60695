dial_feedback alone: rf, force switch and cf of each range
.include @header@
.include @netlist@
.param range_high=1
xfb vdd 0 inn vota vsense rng dial_feedback
vdd vdd 0 {vdd}
vrng rngs 0 {range_high*vdd}
rrng rngs rng 10k

* inn at vref, vota 10 mV below it as at zero input
vinn inn 0 dc 0.45 ac 1
vvota vota 0 dc 0.44 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach range 1 0
  alterparam range_high = $range
  reset
  op
  let i_f = -i(vinn)
  let r_f = (v(inn) - v(vsense))/i_f
  let r_switch = (v(vsense) - v(vota))/i_f
  echo "r_f_$range = $&r_f"
  echo "r_switch_$range = $&r_switch"
  ac dec 20 1 10meg
  let y_feedback = i(vvota)
  let y_shunt = -i(vinn) - i(vvota)
  wrdata feedback_ac_{$range}.txt y_feedback y_shunt
  destroy
end
.endc
.end
