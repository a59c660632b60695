dial clamp leakage into inn with 4 mV across it, and its level at 2.3 uA
.param offset=4m
vdd vdd 0 {vdd}
vref vref 0 0.45
ib vdd ibias 10u
rib vdd ibias 10meg
vpd pd 0 0
xbias vdd 0 ibias pd pbias pd_buf pd_buf_n dial_bias

* leakage, inn forced either side of vref, vota at its lowest full-scale level
xleak vdd 0 pbias inn vref vota_full pd_buf_n dial_clamp
vinn inn vref dc {offset}
vfull vota_full 0 0.085

* clamp level in an overload, vota at vss and the excess current into inn
xlevel vdd 0 pbias inn_level vref 0 pd_buf_n dial_clamp
iover vref inn_level dc 2.3u

.control
foreach offset 4m -4m
  alterparam offset = $offset
  reset
  op
  let leakage = 1e12*abs(i(vinn))
  echo "leakage_pa = $&leakage"
  if $offset = 4m
    let level = v(inn_level) - v(vref)
    echo "clamp_level_v = $&level"
  end
  destroy all
end
.endc
.end
