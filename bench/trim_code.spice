* trim code 0, each bit through 10 kohm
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
