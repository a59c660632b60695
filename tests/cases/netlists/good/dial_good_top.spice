.include dial_good_inverter.spice

.subckt dial_good_top vdd vss in out
x1 vdd vss in mid dial_good_inverter wn=2
X2 vdd vss mid out DIAL_GOOD_INVERTER
* wire loads
cw1 mid vss 3f
.ends
