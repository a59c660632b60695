dial_feedback testbench
.include ip/dial_feedback.spice

.param range_high=0

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* summing node and ota output held by ideal sources
vinn inn 0 0.45
vota vota 0 0.15
xdut vdd 0 inn vota vsense rng dial_feedback

* range select, static for the operating points, one pulse for the transient
vrng rng_drive 0 dc {range_high*vdd} pulse(0 {vdd} 200n 5n 5n 600n 2u)
rrng rng_drive rng 10k

* one unit on its own, sized as in the chains
vua ua 0 0.45
vub ub 0 0.3
xunit ua ub 0 sky130_fd_pr__res_high_po w=0.69 l=105.05

.control
option noinit
save vdd#branch inn vota vsense xdut.fl half xdut.high_en xdut.low_en vinn#branch vua#branch

* low range
op
let runit_kohm = 0.15/(-i(vua))/1e3
let rlow_kohm = (v(inn)-v(vsense))/(-i(vinn))/1e3
echo "runit_kohm = $&runit_kohm"
echo "rlow_kohm = $&rlow_kohm"
set rlow = $&rlow_kohm

* static supply current of the decoder and gate drivers, vdd feeds only the block
let decoder_idd_na = -i(vdd)*1e9
echo "decoder_idd_na = $&decoder_idd_na"

* force gate over the vota range, stopping short of 0.45 V where no current flows
dc vota 0.085 0.44 0.005
let rforce = (v(vsense)-v(vota))/(-i(vinn))
let rforce_low_kohm = vecmax(rforce)/1e3
echo "rforce_low_kohm = $&rforce_low_kohm"

* range changes, low to high at 200 ns and back at 805 ns
let high_close = -1
let low_open = -1
let low_close = -1
let high_open = -1
let open_s = -1
tran 0.2n 1.3u 0 1n
let both_open = (v(xdut.high_en) lt v(half)) & (v(xdut.low_en) lt v(half))
meas tran high_close when v(xdut.high_en)=v(half) rise=1
meas tran low_open when v(xdut.low_en)=v(half) fall=1
meas tran low_close when v(xdut.low_en)=v(half) rise=1
meas tran high_open when v(xdut.high_en)=v(half) fall=1
meas tran open_s integ both_open from=0 to=1.3u
if (high_close gt 0) & (low_open gt 0) & (low_close gt 0) & (high_open gt 0) & (open_s ge 0)
  let rise_ns = (low_open-high_close)*1e9
  let fall_ns = (high_open-low_close)*1e9
  let mbb_overlap_ns = rise_ns
  if fall_ns lt rise_ns
    let mbb_overlap_ns = fall_ns
  end
  echo "mbb_overlap_rise_ns = $&rise_ns"
  echo "mbb_overlap_fall_ns = $&fall_ns"
  echo "mbb_overlap_ns = $&mbb_overlap_ns"

  * a gap at an edge can be shorter than a time step and escape the sampled
  * integral, so the larger of the crossing gaps and the integral is taken
  let mbb_open_ns = abs(rise_ns)*(rise_ns lt 0) + abs(fall_ns)*(fall_ns lt 0)
  if open_s*1e9 gt mbb_open_ns
    let mbb_open_ns = open_s*1e9
  end
  echo "mbb_open_ns = $&mbb_open_ns"
else
  echo "error: a range-change measure failed, no overlap figures"
end

* high range
alterparam range_high=1
reset
op
let rhigh_kohm = (v(inn)-v(vsense))/(-i(vinn))/1e3
let ratio_nom = rhigh_kohm/$rlow
echo "rhigh_kohm = $&rhigh_kohm"
echo "ratio_nom = $&ratio_nom"
let decoder_idd_na = -i(vdd)*1e9
echo "decoder_idd_na = $&decoder_idd_na"
dc vota 0.085 0.44 0.005
let rforce = (v(vsense)-v(vota))/(-i(vinn))
let rforce_high_kohm = vecmax(rforce)/1e3
echo "rforce_high_kohm = $&rforce_high_kohm"

* leakage of the open low branch at the lowest vota, from the sub-uV drop
* across rf_low. gmin is lowered because at its default it puts about 1 pA
* across every junction on fl, as large as the leakage itself.
alter vota dc=0.085
option gmin=1e-15
op
let leak_pa = abs(v(inn)-v(xdut.fl))/($rlow*1e3)*1e12
echo "leak_pa = $&leak_pa"
rusage totalcputime
.endc
.end
