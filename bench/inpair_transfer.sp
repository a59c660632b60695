dial ripple against a known pair offset difference, low range
.include ip/dial.spice
.include bench/fixture.spice
xdut vdd 0 iin vref ibias clk rng pd trim0 trim1 trim2 trim3 trim4 trim5 out dial
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clks clk 200
vrng rngs 0 0
rrng rngs rng 10k
vpds pds 0 0
rpd pds pd 10k
isen vref iin pwl(0 0 10u 0 10.01u 3u)

* measurement copies of dial_ota and dial_inpair, in which a source in
* series with the gates of pair a's inp units sets a known offset of pair a
.subckt dial_ota vdd vss pbias inp inn vota vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n pd pd_n
+ trim0 trim1 trim2 trim3 trim4 trim5

xin vdd vss pbias inp inn dp dn vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n dial_inpair_shift
xstage vdd vss pbias vref dp dn vota pd pd_n dial_stage2
xtrim vdd vss pbias dp dn tail_a_n tail_b_n trim0 trim1 trim2 trim3 trim4 trim5 dial_trim

* wire loads
cw1 vota vss 30f
.ends dial_ota

.subckt dial_inpair_shift vdd vss pbias inp inn dp dn vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n

* tail, eight 2.5 uA lvt units for 20 uA
xt1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt6 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt7 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt8 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* steering switches, about 8 mV at 20 uA (lvt has no length under 0.35 um)
xsa csa tail_a_n tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsb csb tail_b_n tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* known offset of pair a, set from the control block
vshift inp_shift inp 0

* pair a, source and well on csa, two w=200 units each side for 140 um2
xap1 dp inp_shift csa csa sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xap2 dp inp_shift csa csa sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xan1 dn inn csa csa sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xan2 dn inn csa csa sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58

* pair b, identical, source and well on csb
xbp1 dp inp csb csb sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xbp2 dp inp csb csb sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xbn1 dn inn csb csb sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xbn2 dn inn csb csb sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58

* reset switches to vref
xra csa rst_a vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb csb rst_b vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of the active source, one pair unit at the pair's current density
xrep vss vref vrep vrep sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58
xrs1 vrep pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrs2 vrep pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica reservoir, much larger than a pair's source and well
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* precharge switches from the replica
xpa csa pre_a_n vrep vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb csb pre_b_n vrep vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends dial_inpair_shift

.control
set num_threads=1
save v(out)

* The ripple is measured at offsets of 4 and 8 mV, where the square wave
* outgrows the handover glitch, so that the slope between them is the
* square wave's own gain and not masked by the glitch.
foreach k 1 2 3 4 5
  if $k le 3
    let volts = 4e-3*($k - 1)
  else
    let volts = -4e-3*($k - 3)
  end
  alter @v.xdut.xota.xin.vshift[dc] = $&volts
  tran 1n 24u
  meas tran ripple_zero pp v(out) from=8u to=10u
  meas tran ripple_full pp v(out) from=22u to=24u
  let worst = 1e3*max(ripple_zero, ripple_full)
  set ripple_$k = $&worst
  destroy all
end

let none = $ripple_1
let plus4 = $ripple_2
let plus8 = $ripple_3
let minus4 = $ripple_4
let minus8 = $ripple_5
let transfer_plus = (plus8 - plus4)/4
let transfer_minus = (minus8 - minus4)/4
let transfer = max(transfer_plus, transfer_minus)
echo "ripple_none_mvpp = $&none"
echo "ripple_plus4_mvpp = $&plus4"
echo "ripple_plus8_mvpp = $&plus8"
echo "ripple_minus4_mvpp = $&minus4"
echo "ripple_minus8_mvpp = $&minus8"
echo "transfer_mvpp_per_mv = $&transfer"
.endc
.end
