.PHONY: main test netlists signoff crossings runts layout layout-image transfer datasheet characteristics

main:
	@echo "make main: the main bench (bench/main.sp, 231 us of simulated time) at tt on one core, silent for about 4 to 7 minutes"
	signoff sim signoff/dial.toml main --corner tt

test:
	python3 -m pytest -q tests

netlists:
	python3 tools/check_netlists.py ip

signoff:
	signoff run signoff/dial.toml

# the crossings of supply, temperature, process and passives that the five
# sign-off corners do not reach; mismatch rows take two samples
CROSSINGS = ff_hot_1v62,ss_cold_1v98,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc,sf_hot_1v98,sf_hot_1v62,fs_hot_1v98,fs_hot_1v62,fs_hot_highrc,sf_hot_highrc,fs_cold_highrc,sf_cold_highrc
CROSSING_BENCHES = main headroom clkdrv feedback handover ratio bandwidth loop noise psrr ripple overload

crossings:
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 2 --out build/crossings

# the clock driver's interlock against runts of every width from 3 to 11.95 ns,
# at the crossing where a runt's end met its start on the next tap and at
# the longest and shortest phase delays
runts:
	signoff sim sweeps/runts.toml runts --corner ss_hot_lowrc,ss_cold,ff_cold --samples 2 --out build/runts

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot

layout:
	rm -f build/gds/dial_inpair.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/dial_inpair.tcl < /dev/null
	test -s build/gds/dial_inpair.gds

layout-image: layout
	klayout -zz -r layout/dial_inpair_png.py

# offset-difference transfer to the low-range ripple, on a schematic copy
# of the input stage, and the ripple left with no mismatch, extracted
transfer: layout
	signoff sim sweeps/inpair_transfer.toml inpair_transfer --schematic --corner $(CORNERS) -j 2 --out build/transfer
	signoff sim signoff/dial.toml ripple --samples 0 --corner $(CORNERS) -j 2 --out build/glitch

# typical curves of the datasheet at tt, plotted into doc/
DATASHEET = sweeps/datasheet.toml
DATASHEET_BENCHES = datasheet_ripple model

datasheet: layout-image
	mkdir -p build
	signoff sim $(DATASHEET) $(DATASHEET_BENCHES) --corner tt -j 2 --out build/datasheet > build/datasheet.log 2>&1; \
	status=$$?; cat build/datasheet.log; exit $$status
	python3 doc/plots.py --config $(DATASHEET) --runs build/datasheet/spec --log build/datasheet.log

# the datasheet's table of every row, from the build/signoff folders that a
# whole sign-off of both configurations leaves; RUN names that run
characteristics:
	test -n "$(RUN)" || { echo "give RUN, the run that made build/signoff"; exit 1; }
	python3 doc/characteristics.py --label "$(RUN)" \
		--config signoff/dial.toml --run build/signoff/dial \
		--config signoff/dial_inpair.toml --run build/signoff/dial_inpair
