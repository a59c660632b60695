dial_stage2 gain-bandwidth with the pair as an ideal transconductor and a 6 pF load on vota
.include ip/dial_stage2.spice
.param gm1=0.18m
vdd vdd 0 {vdd}
vref vref 0 0.45
vpd pd 0 0
vpd_n pd_n 0 {vdd}
xdut vdd 0 pbias vref dp dn vota pd pd_n dial_stage2

* pbias from the channel's diode, four 2.5 uA lvt units
xb1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ibias pbias 0 10u

* The pair stands as its 20 uA tail split in two and one side's gm1 at tt.
* inp drains into dp and inn into dn, as in the input stage.
vinp inp 0 dc 0.45 ac 1
itp vdd dp dc 10u
itn vdd dn dc 10u
gp vdd dp inp inn {-gm1/2}
gn vdd dn inp inn {gm1/2}

* inn follows vota at dc only, so the operating point is the channel's at
* zero input and the ac run sees the open loop
rservo vota inn 1e12
cservo inn 0 1

* load on vota: cf (12 pF) in series with the summing node's 10 pF sensor
* capacitance, 5.5 pF, and about 0.5 pF of filter input and clamp sense
cload vota 0 6p

* the input stage's drains, as extracted at tt with pair a on
cpair_p dp 0 0.31p
cpair_n dn 0 0.31p
cpair dp dn 72f

.control
set num_threads=1
save v(vota) v(dp)
op
let vota_dc = v(vota)
let dp_dc = v(dp)
echo "vota_dc_v = $&vota_dc"
echo "dp_dc_v = $&dp_dc"
ac dec 50 10k 100meg
let gain = mag(v(vota))
let phase = 180*cph(v(vota))/pi

* Gain times frequency at 100 kHz, far above the dominant pole (near 100 Hz)
* and below the zero of rz and Cc, which flattens the gain near 1 MHz and
* puts the stage's own unity gain far beyond its gm1/Cc.
meas ac gain_100k find gain at=100k
let gbw_mhz = gain_100k*0.1
echo "gbw_mhz = $&gbw_mhz"

* The channel feeds back about half of vota to inn (cf against the summing
* node), so its loop crosses over where the stage's gain is 2.
meas ac crossover when gain=2 fall=1
meas ac phase_cross find phase when gain=2 fall=1
let crossover_mhz = crossover/1e6
let margin = 180 + phase_cross
echo "crossover_mhz = $&crossover_mhz"
echo "stage_pm_deg = $&margin"

* where the phase reaches -135 degrees, the stage's effective second pole
meas ac lag_135 when phase=-135 fall=1
let lag_135_mhz = lag_135/1e6
echo "lag_135_mhz = $&lag_135_mhz"
.endc
.end
