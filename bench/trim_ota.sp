dial_ota offset difference against the trim code, static phases, unity feedback
.include @header@
.include @netlist@
.include @root@/ip/dial_ota.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u
rib vdd ibias 10meg
vpd pd 0 0
xbias vdd 0 ibias pd pbias pd_buf pd_buf_n dial_bias
xota vdd 0 pbias vref inn vota vref rst_a rst_b tail_a_n tail_b_n pre_a_n pre_b_n pd_buf pd_buf_n
+ trim0 trim1 trim2 trim3 trim4 trim5 dial_ota
vref vref 0 0.45

* inn follows vota, as the channel's summing node does at zero input
vfollow vota inn 0

* phases, pair a steered; the search moves them with alter
vrst_a rst_a 0 0
vrst_b rst_b 0 {vdd}
vtail_a tail_a_n 0 0
vtail_b tail_b_n 0 {vdd}
vpre_a pre_a_n 0 {vdd}
vpre_b pre_b_n 0 {vdd}

* trim pins through 10 kohm; the search sets the code with alter
vtrim0 trim0_pin 0 0
vtrim1 trim1_pin 0 0
vtrim2 trim2_pin 0 0
vtrim3 trim3_pin 0 0
vtrim4 trim4_pin 0 0
vtrim5 trim5_pin 0 0
rtrim0 trim0_pin trim0 10k
rtrim1 trim1_pin trim1 10k
rtrim2 trim2_pin trim2 10k
rtrim3 trim3_pin trim3 10k
rtrim4 trim4_pin trim4 10k
rtrim5 trim5_pin trim5 10k
.end
