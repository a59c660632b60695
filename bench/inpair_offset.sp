dial_inpair pair offset difference, each pair steered on in turn
.include ip/dial_inpair.spice
xdut vdd 0 pbias inp inn dp dn vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n dial_inpair
vdd vdd 0 {vdd}

* bias from one tail unit at 2.5 uA
xbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ibias pbias 0 2.5u

* both first-stage nodes held at the mirror's level, so the load adds no
* mismatch and the offset is read from the balance of the drain currents
vdp dp 0 0.6
vdn dn 0 0.6

vref vref 0 0.45
vinn inn 0 0.45
vinp inp 0 0.45

* phase of pair a; phase of pair b is set in the control block
vtail_a tail_a_n 0 0
vtail_b tail_b_n 0 {vdd}
vrst_a rst_a 0 0
vrst_b rst_b 0 {vdd}
vpre_a pre_a_n 0 {vdd}
vpre_b pre_b_n 0 {vdd}

.control
set num_threads=1

dc vinp 0.4 0.5 1m
let idiff = i(vdp) - i(vdn)
meas dc inp_a when idiff=0
let offset_a_mv = 1e3*(inp_a - 0.45)
set offset_a = $&offset_a_mv
let vdd_now = v(vdd)[0]

alter @vtail_a[dc] = $&vdd_now
alter @vrst_a[dc] = $&vdd_now
alter @vtail_b[dc] = 0
alter @vrst_b[dc] = 0
dc vinp 0.4 0.5 1m
let idiff = i(vdp) - i(vdn)
meas dc inp_b when idiff=0

let offset_a_mv = $offset_a
let offset_b_mv = 1e3*(inp_b - 0.45)
let offset_diff_mv = offset_a_mv - offset_b_mv
echo "offset_a_mv = $&offset_a_mv"
echo "offset_b_mv = $&offset_b_mv"
echo "offset_diff_mv = $&offset_diff_mv"
.endc
.end
