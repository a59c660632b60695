.PHONY: main test netlists signoff crossings

main:
	signoff sim signoff/dial.toml main --corner tt

test:
	python3 -m pytest -q tests

netlists:
	python3 tools/check_netlists.py ip

signoff:
	signoff run signoff/dial.toml

# the crossings of supply, temperature, process and passives that the five
# sign-off corners do not reach; mismatch rows take one sample
CROSSINGS = ff_hot_1v62,ss_cold_1v98,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc,sf_hot_1v98,sf_hot_1v62,fs_hot_1v98,fs_hot_1v62,fs_hot_highrc,sf_hot_highrc,fs_cold_highrc,sf_cold_highrc
CROSSING_BENCHES = headroom clkdrv feedback handover ratio bandwidth loop noise psrr ripple overload

crossings:
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 1 --out build/crossings
