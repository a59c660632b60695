dial_filter pole from vsense and the follower's supply rejection at 100 kHz
.include ip/dial_filter.spice
xdut vdd 0 pbias vsense out pd dial_filter
vdd vdd 0 dc {vdd} ac 0
vsense vsense 0 dc 0.45 ac 1
vpds pds 0 0
rpd pds pd 10k
cl out 0 2p

* pbias from a diode of four lvt units at 10 uA, as in the channel
xbias1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbias2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbias3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbias4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ibias pbias 0 10u

.control
set num_threads=1
save v(out)

* filter pole, vsense to out
ac dec 100 10k 10meg
meas ac gain_low find vdb(out) at=10k
let target = gain_low - 3
meas ac pole when vdb(out)=$&target fall=1
let filter_pole_khz = pole/1e3
echo "filter_pole_khz = $&filter_pole_khz"
destroy

* supply rejection, vsense held
alter vsense acmag = 0
alter vdd acmag = 1
ac lin 1 100k 100k
let follower_psrr_db = -vdb(out)
echo "follower_psrr_db = $&follower_psrr_db"
.endc
.end
