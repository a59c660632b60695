* inverter with a parameterised pfet
.SUBCKT dial_good_inverter vdd vss in out PARAMS: wn=1
.param wp = {2*wn}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w = {wp} l=0.35 ; width from wn
+ ad={wp*0.29} as={wp*0.29}
* comment between continuation lines
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ m=2 lies in the comment
xmn out in vss vss sky130_fd_pr__nfet_01v8	w=1	l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 out in vss vss SKY130_FD_PR__NFET_01V8_LVT W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xmp2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58
+ ps=2.58
xr in mid vss sky130_fd_pr__res_high_po w=0.69 l=10
xc mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire loads
cw1 out vss 2f
Cw2 mid vss 0.5fF
cw3 in vss 1p
cw4 vdd vss 1e-15
.ENDS dial_good_inverter
