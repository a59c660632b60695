dial_feedback network pole on each range, ideal amplifier
.include ip/dial_feedback.spice
xdut vdd 0 inn vota vsense rng dial_feedback
vdd vdd 0 {vdd}
vref vref 0 0.45
vrng rng 0 0

* ideal amplifier from inn to vota, so only rf, cf and the network's own
* capacitance set the pole of vsense per unit current into inn
eamp vota 0 vref inn 1e6
iin vref inn dc 0 ac 1

.control
set num_threads=1
save vsense vdd
op
let vdd_now = v(vdd)

foreach range 1 0
  if $range eq 1
    alter vrng dc = $&vdd_now
  else
    alter vrng dc = 0
  end
  ac dec 50 100 10meg
  let f3 = -1
  meas ac z0 find vdb(vsense) at=100
  let zrel = vdb(vsense) - z0
  meas ac f3 when zrel=-3 fall=1
  if f3 gt 0
    let pole_khz = f3/1e3
    if $range eq 1
      echo "pole_high_khz = $&pole_khz"
    else
      echo "pole_low_khz = $&pole_khz"
    end
  else
    echo "error: no -3 dB crossing on range $range"
  end
  destroy
end
.endc
.end
