dial headroom, static phases, both ranges, zero and full-scale input
.include ip/dial_ota.spice
.include ip/dial.spice
.include bench/fixture.spice
.include bench/static_phase.spice
.include bench/channel_drive.spice
.param phase=0 range_high=1 iin_dc=0
vdd vdd 0 {vdd}
vclk clks 0 {phase*vdd}
isen vref iin dc {iin_dc}

* second-stage unit at the stage's own terminal voltages, driven by copies so
* that it loads nothing; its vdsat stands for the stage's, because an
* extracted stage keeps no device names
ecopy_dp probe_gate 0 xdut.xota.dp 0 1
ecopy_vota probe_drain 0 xdut.vota 0 1
xprobe probe_drain probe_gate 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

.control
foreach range 1 0
  foreach phase 0 1
    foreach level 0 1
      alterparam range_high = $range
      alterparam phase = $phase
      let full = 3e-6 - $range*2.7e-6
      let idc = $level*full
      alterparam iin_dc = $&idc
      reset
      op

      if $phase = 0
        let active = v(xdut.xota.xin.csa)
        let idle = v(xdut.xota.xin.csb)
      else
        let active = v(xdut.xota.xin.csb)
        let idle = v(xdut.xota.xin.csa)
      end
      let vsg_pair = active - v(vref)
      let switch_mv = 1e3*(v(xdut.xota.xin.tail) - active)
      let tail_vsd = v(vdd) - v(xdut.xota.xin.tail)
      let stage1 = v(xdut.xota.dp)
      if v(xdut.xota.dn) gt stage1
        let stage1 = v(xdut.xota.dn)
      end
      let reset_leak = 1e9*abs(idc + i(vrefs) - (v(iin) - v(vref))/10e6)
      let ibias_margin = v(vdd) - v(ibias)
      let follower_vsd = v(vdd) - v(out)
      let vota = v(xdut.vota)
      let stage2_sat = vota - @m.xprobe.msky130_fd_pr__nfet_01v8[vdsat]
      let idle_rest = 1e3*abs(idle - v(vref))
      echo "vsg_pair_v = $&vsg_pair"
      echo "switch_mv = $&switch_mv"
      echo "tail_vsd_v = $&tail_vsd"
      echo "stage1_v = $&stage1"
      echo "reset_leak_na = $&reset_leak"
      echo "idle_rest_mv = $&idle_rest"
      echo "ibias_margin_v = $&ibias_margin"
      echo "follower_vsd_v = $&follower_vsd"
      echo "stage2_sat_v = $&stage2_sat"
      if $level = 1
        echo "vota_full_v = $&vota"
      end
    end
  end
end
.endc
.end
