csen iin vref 22p
rsen iin vref 4.7meg noisy=0
cl out 0 2p
