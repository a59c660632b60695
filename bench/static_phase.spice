* the clock driver's delay chain at its static level. without this hint newton
* fails on some mismatch samples and ngspice falls back to a transient op that
* stops before inn has settled
.nodeset v(xdut.xclk.chain0)={phase*vdd} v(xdut.xclk.chain1)={(1-phase)*vdd}
+ v(xdut.xclk.chain2)={phase*vdd} v(xdut.xclk.chain3)={(1-phase)*vdd}
