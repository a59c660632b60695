.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.param vdd=1.8
.include dial_absent.spice
.include ../good/dial_good_inverter.spice
.subckt dial_bad_controls vdd vss in out
.include dial_bad_controls.spice
.model swmodel sw vt=0.9
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dial_bad_controls
.end
