.subckt dial_filter vdd vss pbias vsense out pd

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
xs1 source pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs2 source pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs3 source pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs4 source pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs5 source pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs6 source pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs7 source pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs8 source pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* source gate, open in power-down, because the lvt source with pbias at vdd
* still leaks 31 nA a unit at ff_hot. A pmos alone: an nmos beside it, its
* gate on vdd, cost 2 dB of supply rejection at 100 kHz
xgp source pd out vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58

* out held at vss in power-down, so a converter behind it reads a defined level
xpd out pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends dial_filter
