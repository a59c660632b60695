divider with the trim sources, for the pipe-mode tests of bench/trim.py
.param upper=3k lower=2k
vin in 0 dc 1.5
rupper in out {upper}
rlower out 0 {lower}
vtrim0 trim0_pin 0 0
vtrim1 trim1_pin 0 0
vtrim2 trim2_pin 0 0
vtrim3 trim3_pin 0 0
vtrim4 trim4_pin 0 0
vtrim5 trim5_pin 0 0
rtrim0 trim0_pin 0 10k
rtrim1 trim1_pin 0 10k
rtrim2 trim2_pin 0 10k
rtrim3 trim3_pin 0 10k
rtrim4 trim4_pin 0 10k
rtrim5 trim5_pin 0 10k
.end
