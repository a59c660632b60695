.subckt dial_ota vdd vss pbias inp inn vota vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n pd pd_n
+ trim0 trim1 trim2 trim3 trim4 trim5

xin vdd vss pbias inp inn dp dn vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n dial_inpair
xstage vdd vss pbias vref dp dn vota pd pd_n dial_stage2
xtrim vdd vss pbias dp dn tail_a_n tail_b_n trim0 trim1 trim2 trim3 trim4 trim5 dial_trim

* wire loads
cw1 vota vss 30f
.ends dial_ota
