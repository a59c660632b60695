dial_trim one code's step and the charge that a handover steers into dp and dn
.include ip/dial_trim.spice
vdd vdd 0 {vdd}
xdut vdd 0 pbias dp dn tail_a_n tail_b_n trim0 trim1 trim2 trim3 trim4 trim5 dial_trim

* pbias from the channel's diode, four 2.5 uA lvt units
xb1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ibias pbias 0 10u

* first-stage nodes at the channel's tt levels
vdp dp 0 0.55
vdn dn 0 0.49

* phases as the clock driver makes them, one td of 5 ns apart with 2 ns edges:
* a to b at 500 ns (tail_b_n falls, then tail_a_n rises), b to a at 1000 ns
vtail_a tail_a_n 0 pwl(0 0 505n 0 507n {vdd} 1000n {vdd} 1002n 0)
vtail_b tail_b_n 0 pwl(0 {vdd} 500n {vdd} 502n 0 1005n 0 1007n {vdd})

* trim pins through 10 kohm, code 0
vtrim0 trim0_pin 0 0
vtrim1 trim1_pin 0 0
vtrim2 trim2_pin 0 0
vtrim3 trim3_pin 0 0
vtrim4 trim4_pin 0 0
vtrim5 trim5_pin 0 0
rtrim0 trim0_pin trim0 10k
rtrim1 trim1_pin trim1 10k
rtrim2 trim2_pin trim2 10k
rtrim3 trim3_pin trim3 10k
rtrim4 trim4_pin trim4 10k
rtrim5 trim5_pin trim5 10k

.control
set num_threads=1

* one code's step, pair a steered, into dn
op
let zero = -i(vdn)
set zero = $&zero
let high = v(vdd)
alter vtrim0 dc = $&high
op
let step_na = 1e9*(-i(vdn) - $zero)
echo "trim_unit_step_na = $&step_na"

* the charge of each handover at code 0, over 100 ns from its first edge,
* less the steady current's share
alter vtrim0 dc = 0
save i(vdn) i(vdp)
tran 0.05n 1200n 400n
meas tran dn_base avg i(vdn) from=420n to=480n
meas tran dp_base avg i(vdp) from=420n to=480n
meas tran dn_ab integ i(vdn) from=490n to=590n
meas tran dp_ab integ i(vdp) from=490n to=590n
meas tran dn_ba integ i(vdn) from=990n to=1090n
meas tran dp_ba integ i(vdp) from=990n to=1090n
let window = 100n
let charge_dn_ab = 1e15*abs(dn_ab - dn_base*window)
let charge_dp_ab = 1e15*abs(dp_ab - dp_base*window)
let charge_dn_ba = 1e15*abs(dn_ba - dn_base*window)
let charge_dp_ba = 1e15*abs(dp_ba - dp_base*window)
echo "handover_charge_fc = $&charge_dn_ab"
echo "handover_charge_fc = $&charge_dp_ab"
echo "handover_charge_fc = $&charge_dn_ba"
echo "handover_charge_fc = $&charge_dp_ba"
.endc
.end
