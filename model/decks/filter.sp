dial_filter alone: transfer from vsense, supply and bias transfer, output noise
.include @header@
.include @netlist@
xfilt vdd 0 pbias vsense out pd dial_filter
vpd pd 0 0
vdd vdd 0 dc {vdd} ac 0
vpb pbias 0 dc @pbias_v@ ac 0
vsense vsense 0 dc @vsense_v@ ac 0

* the channel's load
cl out 0 2p

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
op
let out_v = v(out)
echo "out_v = $&out_v"

alter @vsense[acmag] = 1
ac dec 20 1 10meg
wrdata filter_gain.txt v(out)
destroy
alter @vsense[acmag] = 0

alter @vdd[acmag] = 1
ac dec 20 1 10meg
wrdata filter_supply.txt v(out)
destroy
alter @vdd[acmag] = 0

alter @vpb[acmag] = 1
ac dec 20 1 10meg
wrdata filter_bias.txt v(out)
destroy
alter @vpb[acmag] = 0

noise v(out) vsense dec 20 1 10meg
setplot noise1
wrdata filter_noise.txt onoise_spectrum
.endc
.end
