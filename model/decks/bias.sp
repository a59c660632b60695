dial_bias alone: pbias level, noise and supply transfer
.include @header@
.include @netlist@
xbias vdd 0 ibias pd pbias pd_buf pd_buf_n dial_bias
vpd pd 0 0
vdd vdd 0 dc {vdd} ac 1

* ibias pin as in the channel's fixture
ib vdd ibias 10u
rib vdd ibias 10meg

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
op
let pbias_v = v(pbias)
echo "pbias_v = $&pbias_v"
ac dec 20 1 10meg
wrdata bias_supply.txt v(pbias)
noise v(pbias) vdd dec 20 1 10meg
setplot noise1
wrdata bias_noise.txt onoise_spectrum
.endc
.end
