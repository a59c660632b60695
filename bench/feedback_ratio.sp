dial_feedback branch resistances and their ratio, ideal amplifier
.include ip/dial_feedback.spice
xdut vdd 0 inn vota vsense rng dial_feedback
vdd vdd 0 {vdd}
vref vref 0 0.45
vrng rng 0 0

* ideal amplifier from inn to vota; the sense gate carries no current, so
* each branch reads from inn to vsense at 30% of its range's full scale
eamp vota 0 vref inn 1e6
iin vref inn dc 0

.control
set num_threads=1
save inn vsense vdd
op
let vdd_now = v(vdd)

alter vrng dc = $&vdd_now
alter iin dc = 90n
op
let rhigh_kohm = (v(inn) - v(vsense))/90e-9/1e3
echo "rhigh_kohm = $&rhigh_kohm"
set rhigh = $&rhigh_kohm

alter vrng dc = 0
alter iin dc = 900n
op
let rlow_kohm = (v(inn) - v(vsense))/900e-9/1e3
echo "rlow_kohm = $&rlow_kohm"

let rf_ratio = $rhigh/rlow_kohm
echo "rf_ratio = $&rf_ratio"
.endc
.end
