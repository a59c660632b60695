* reference and bias through their source impedances
vrefs vrefs 0 0.45
rrefs vrefs vref 100
ib vdd ibias 10u
rib vdd ibias 10meg

* sensor capacitance and leakage, the leakage kept out of every noise figure
csen iin vref 10p
rsen iin vref 10meg noisy=0

* load
cl out 0 2p

.include trim_code.spice
