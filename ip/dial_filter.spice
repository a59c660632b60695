.subckt dial_filter vdd vss pbias vsense out

* r_filt, two 50 kohm units for 100 kohm
xr1 vsense rmid vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xr2 rmid vf vss sky130_fd_pr__res_high_po w=0.69 l=105.05

* c_filt, 4.7 pF for a 340 kHz pole
xcf vf vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3

* follower, n-well on its source, wide and 2 um long for low 1/f noise
xf1 vss vf out out sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xf2 vss vf out out sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xf3 vss vf out out sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xf4 vss vf out out sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58

* follower source, eight lvt units for 20 uA
* 4 um long for supply rejection, its output conductance against the follower's gm
xs1 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs2 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs3 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs4 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs5 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs6 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs7 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs8 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* wire loads
cw1 rmid vss 5f
cw2 vf vss 10f
.ends dial_filter
