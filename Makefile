.PHONY: main test netlists signoff crossings runts pd-cases inpair-sizes layout layout-image transfer datasheet characteristics

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot
# every sign-off configuration, the channel's first
CONFIGS = signoff/dial.toml $(filter-out signoff/dial.toml signoff/%.limits.toml,$(sort $(wildcard signoff/*.toml)))

# the drawn leaves, one Magic script each beside the shared primitives
LAYOUT_CELLS = $(sort $(patsubst layout/%.tcl,%,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl))))
GDS = $(LAYOUT_CELLS:%=build/gds/%.gds)

main: $(GDS)
	@echo "make main: the main bench (bench/main.sp) at tt on one core, silent for about 10 minutes"
	@signoff sim signoff/dial.toml main --corner tt --out build/main > build/main.log 2>&1 || \
		{ cat build/main.log; echo "make main: signoff sim failed, log in build/main.log"; exit 1; }
	@python3 tools/figures.py --need gain_error_pct build/main/spec/main/tt/run.log
	@grep '^row ' build/main.log
	@echo "full output in build/main.log, the run in build/main/spec/main/tt"

test:
	@python3 -c "import numpy, pytest" 2> /dev/null || \
		{ echo "make test needs numpy and pytest: python3 -m pip install numpy pytest"; exit 1; }
	python3 -m pytest -q tests

netlists:
	python3 tools/check_netlists.py ip

signoff: $(GDS)
	signoff run signoff/dial.toml

# the crossings of supply, temperature, process and passives that the five
# sign-off corners do not reach; mismatch rows take two samples
CROSSINGS = ff_hot_1v62,ss_cold_1v98,ss_cold_lowrc,ss_hot_lowrc,ff_cold_highrc,ff_hot_highrc,sf_hot_1v98,sf_hot_1v62,fs_hot_1v98,fs_hot_1v62,fs_hot_highrc,sf_hot_highrc,fs_cold_highrc,sf_cold_highrc
# the benches whose rows have samples take two of them, the others none,
# because a sample of a row without samples judges nothing
CROSSING_NOMINAL = main headroom feedback bandwidth loop noise psrr overload trim_step
CROSSING_SAMPLED = clkdrv handover ratio ripple trim trim_ripple

# both runs go ahead when one misses a row, and the target fails if either did
crossings: $(GDS)
	status=0; \
	signoff sim sweeps/crossings.toml $(CROSSING_NOMINAL) --corner $(CROSSINGS) --samples 0 --out build/crossings/nominal || status=1; \
	signoff sim sweeps/crossings.toml $(CROSSING_SAMPLED) --corner $(CROSSINGS) --samples 2 --out build/crossings/sampled || status=1; \
	exit $$status

# the clock driver's interlock against runts of every width from 3 to 11.95 ns,
# at the crossing where a runt's end met its start on the next tap and at
# the longest and shortest phase delays
runts: $(GDS)
	signoff sim sweeps/runts.toml runts --corner ss_hot_lowrc,ss_cold,ff_cold --samples 2 -j 2 --out build/runts

# dial_inpair drawn at other pair-unit sizes, DRC and LVS of each copy
inpair-sizes:
	sweeps/inpair_sizes.sh

# power-down cases: a pd pulse during an overload and with the clock stopped
# at either level, and 3 uA on the high range in power-down
pd-cases: $(GDS)
	signoff sim sweeps/powerdown.toml pd_cases --corner $(CORNERS) -j 2 --out build/pd_cases

# every drawn leaf has its script layout/CELL.tcl; magic writes thousands of
# lines of box reports, so they go to one log a cell
$(GDS): build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl < /dev/null > build/layout_$*.log 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ] || [ ! -s $@ ]; then \
		grep -i -m 10 error build/layout_$*.log || tail -n 5 build/layout_$*.log; echo "layout: magic did not write $@ (exit $$status), log in build/layout_$*.log"; exit 1; \
	fi
	@echo "layout: $@, log in build/layout_$*.log"

# the clock driver's script reads its device sizes from the schematic
build/gds/dial_clkdrv.gds: ip/dial_clkdrv.spice

# an explicit make layout always draws again, as the planted layout faults need
layout:
	@rm -f $(GDS)
	@$(MAKE) --no-print-directory $(GDS)

# one image a drawn leaf, doc/CELL.png
layout-image: $(GDS)
	@for cell in $(LAYOUT_CELLS); do klayout -zz -rd cell=$$cell -r layout/png.py || exit 1; done

# offset-difference transfer to the low-range ripple, on a schematic copy
# of the input stage, and the ripple left with no mismatch, extracted
transfer: $(GDS)
	signoff sim sweeps/inpair_transfer.toml inpair_transfer --schematic --corner $(CORNERS) -j 2 --out build/transfer
	signoff sim signoff/dial.toml ripple --samples 0 --corner $(CORNERS) -j 2 --out build/glitch

# typical curves of the datasheet at tt, plotted into doc/
DATASHEET = sweeps/datasheet.toml
DATASHEET_BENCHES = datasheet_ripple model

# the commit names the run in every plot's footnote, read before anything is built
# and marked dirty for an uncommitted tree
DATASHEET_COMMIT := $(shell git describe --always --dirty 2> /dev/null)

datasheet: layout-image
	test -n "$(DATASHEET_COMMIT)" || { echo "make datasheet needs a git checkout to name its run"; exit 1; }
	@python3 -c "import matplotlib" 2> /dev/null || \
		{ echo "make datasheet needs matplotlib: python3 -m pip install matplotlib"; exit 1; }
	signoff sim $(DATASHEET) $(DATASHEET_BENCHES) --corner tt -j 2 --out build/datasheet > build/datasheet.log 2>&1; \
	status=$$?; cat build/datasheet.log; exit $$status
	python3 doc/plots.py --config $(DATASHEET) --runs build/datasheet/spec --log build/datasheet.log \
		--label "make datasheet on commit $(DATASHEET_COMMIT)"

# the datasheet's table of every row, from the build/signoff folders that a
# whole sign-off of both configurations leaves; RUN names that run
characteristics:
	test -n "$(RUN)" || { echo "give RUN, the run that made build/signoff"; exit 1; }
	python3 doc/characteristics.py --label "$(RUN)" \
		$(foreach config,$(CONFIGS),--config $(config) --run build/signoff/$(basename $(notdir $(config))))
