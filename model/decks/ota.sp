dial_ota alone in each static phase: offset, gain, supply and bias transfer, input admittance, noise
.include @header@
.include @netlist@
.include ip/dial_ota.spice
.param phase=0 pbias_v=@pbias_v@ c_load=@c_load@
xota vdd 0 pbias inp inn vota vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n pd pd_n
+ trim_magnitude trim_magnitude trim_magnitude trim_magnitude trim_magnitude trim_sign dial_ota
vtrim trim_pin 0 0
rtrim trim_pin trim_magnitude 10k
vsign sign_pin 0 0
rsign sign_pin trim_sign 10k
vdd vdd 0 dc {vdd} ac 0
vpb pbias 0 dc {pbias_v} ac 0
vref vref 0 0.45
vinp inp 0 dc 0.45 ac 0

* dc feedback that is open above a millihertz, and a drive for the input admittance
rdc vota inn 1g noisy=0
cdc inn drive 1
vdrive drive 0 dc 0.45 ac 0

* the feedback network's capacitance as the load
cl vota 0 {c_load}

* mirror load at its own terminal voltages, driven by copies so that it loads
* nothing; its current is the tail's, because an extracted stage keeps no
* device names
ecopy_dn probe_dn 0 xota.dn 0 1
ecopy_dp probe_dp 0 xota.dp 0 1
xdiode_copy probe_dn probe_dn 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmirror_copy probe_dp probe_dn 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* phase levels follow vdd as the clock driver's rails do
brst_a rst_a 0 v = ({phase})*v(vdd)
brst_b rst_b 0 v = ({1-phase})*v(vdd)
btail_a tail_a_n 0 v = ({phase})*v(vdd)
btail_b tail_b_n 0 v = ({1-phase})*v(vdd)
bpre_a pre_a_n 0 v = v(vdd)
bpre_b pre_b_n 0 v = v(vdd)
bpd pd 0 v = 0
bpd_n pd_n 0 v = v(vdd)

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
set filetype=ascii
foreach phase 0 1
  alterparam phase = $phase
  reset
  op
  let offset = v(inn) - v(inp)
  let i_tail = @m.xdiode_copy.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xmirror_copy.msky130_fd_pr__nfet_01v8_lvt[id]
  if $phase = 0
    let v_switch = v(xota.xin.tail) - v(xota.xin.csa)
  else
    let v_switch = v(xota.xin.tail) - v(xota.xin.csb)
  end
  let r_on = v_switch/i_tail
  let vota_v = v(vota)
  let vdd_level = v(vdd)
  set vdd_level = $&vdd_level
  echo "offset_$phase = $&offset"
  echo "r_on_$phase = $&r_on"
  echo "vota_v_$phase = $&vota_v"

  alter @vinp[acmag] = 1
  ac dec 20 1 10meg
  wrdata ota_gain_{$phase}.txt v(vota)
  destroy
  alter @vinp[acmag] = 0

  alter @vdd[acmag] = 1
  ac dec 20 1 10meg
  wrdata ota_supply_{$phase}.txt v(vota)
  destroy
  alter @vdd[acmag] = 0

  alter @vpb[acmag] = 1
  ac dec 20 1 10meg
  wrdata ota_bias_{$phase}.txt v(vota)
  destroy
  alter @vpb[acmag] = 0

  alter @vdrive[acmag] = 1
  ac dec 20 1 10meg
  let y_in = (-i(vdrive) - (v(inn) - v(vota))/1e9)/v(inn)
  wrdata ota_admittance_{$phase}.txt y_in
  destroy
  alter @vdrive[acmag] = 0

  noise v(vota) vinp dec 20 1 10meg 1
  setplot noise1
  write ota_noise_{$phase}.raw

  * the trim's transfer, code 31 against code 0
  alter vtrim dc = $vdd_level
  op
  let offset = v(inn) - v(inp)
  echo "offset_trim_$phase = $&offset"
  alter vtrim dc = 0
  destroy all
end
.endc
.end
