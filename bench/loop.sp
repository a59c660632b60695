dial loop gain at vota, both ranges and static phases, zero and full-scale input
.include ip/dial_ota.spice
.include bench/fixture.spice
.param phase=0 range_high=1 iin_dc=0 inject=1
vdd vdd 0 {vdd}
vclk clks 0 {phase*vdd}
rclk clks clk 200
vrng rngs 0 {range_high*vdd}
rrng rngs rng 10k
vpds pds 0 0
rpd pds pd 10k
isen vref iin dc {iin_dc}

* the channel's wiring as in ip/dial.spice, wire loads included, opened at
* vota for double injection
xbias vdd 0 ibias pd pbias pd_buf pd_buf_n dial_bias
xclk vdd 0 clk pd_buf rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n dial_clkdrv
.nodeset v(xclk.chain0)={phase*vdd} v(xclk.chain1)={(1-phase)*vdd}
+ v(xclk.chain2)={phase*vdd} v(xclk.chain3)={(1-phase)*vdd}
xota vdd 0 pbias vref iin vo vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n pd_buf pd_buf_n
+ trim0 trim1 trim2 trim3 trim4 trim5 dial_ota
vinj vo vota dc 0 ac {inject}
iinj 0 vota dc 0 ac {1-inject}
xfb vdd 0 iin vota vsense rng dial_feedback
xfilt vdd 0 pbias vsense out pd_buf dial_filter
xclamp vdd 0 pbias iin vref vota pd_buf_n dial_clamp
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
cw1 pbias 0 50f
cw2 vota 0 40f
cw3 vsense 0 20f
cw4 rst_a 0 20f
cw5 rst_b 0 20f
cw6 tail_a_n 0 20f
cw7 tail_b_n 0 20f
cw8 pre_a_n 0 20f
cw9 pre_b_n 0 20f
cw10 iin 0 30f
cw11 pd_buf 0 40f
cw12 pd_buf_n 0 30f

.control
save v(vo) v(vota) i(vinj)
foreach range 1 0
  foreach phase 0 1
    foreach level 0 1
      alterparam range_high = $range
      alterparam phase = $phase
      let full = 3e-6 - $range*2.7e-6
      let idc = $level*full
      alterparam iin_dc = $&idc

      alterparam inject = 1
      reset
      ac dec 20 1k 100meg
      set voltage_run = $curplot
      alterparam inject = 0
      reset
      ac dec 20 1k 100meg

      let tv = -{$voltage_run}.v(vo)/{$voltage_run}.v(vota)
      let ti = -i(vinj)/(1 + i(vinj))
      let loop = (tv*ti - 1)/(tv + ti + 2)
      let loop_mag = mag(loop)
      let loop_deg = 180*cph(loop)/pi
      meas ac gain_low find loop_mag at=1k
      let gain_low_db = 20*log10(gain_low)
      echo "loop_gain_1khz_db = $&gain_low_db"
      meas ac crossover when loop_mag=1 fall=1
      meas ac phase_cross find loop_deg when loop_mag=1 fall=1
      let margin = 180 + phase_cross
      let fc_khz = crossover/1e3
      echo "crossover_khz = $&fc_khz"
      if $range = 1
        echo "pm_high_deg = $&margin"
      else
        echo "pm_low_deg = $&margin"
      end
      destroy all
    end
  end
end
.endc
.end
