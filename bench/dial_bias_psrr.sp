dial_bias supply rejection of pbias at 100 kHz
.include ip/dial_bias.spice
xdut vdd 0 ibias pd pbias pd_buf pd_buf_n dial_bias
vdd vdd 0 dc {vdd} ac 1
ib vdd ibias 10u
rib vdd ibias 10meg
vpds pds 0 0
rpd pds pd 10k

* one lvt unit fed from pbias, its drain held at mid supply
xunit unit pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vunit unit 0 0.9

.control
set num_threads=1
save v(vdd) v(pbias)
ac lin 1 100k 100k
let vsg = v(vdd) - v(pbias)
let pbias_psrr_db = -db(vsg)
echo "pbias_psrr_db = $&pbias_psrr_db"
.endc
.end
