# DIAL

DIAL is a current-input transimpedance channel on SKY130 for the monitor input
of a processor's power manager. It reads a leakage or temperature-sensor current
of up to 300 nA on its 1 Mohm range (10 kHz) or 3 uA on its 100 kohm range
(100 kHz). Its main figure is the input noise current and its main concern is
supply rejection. A two-stage Miller OTA holds the summing node at a 0.45 V
reference, and its input stage holds two identical PMOS pairs on one tail. A
clock driver steers the tail to one pair at a time at 1 MHz. The idle pair's
source and n-well rest at the reference, so the pair's traps are cycled against
1/f noise without a switch on the input.

```
                 +-------------------- dial_feedback --------------------+
                 | cf from inn to vota, shared by both ranges            |
                 | rf_high from inn to fh, rf_low from inn to fl         |
                 | force gates fh, fl to vota                            |
                 | sense gates fh, fl to vsense                          |
                 +-------------------------------------------------------+
                     ^ inn                   ^ vota          | vsense
  iin ---------------+                       |               v
                  +--------------------------+--+     +---------------+
  vref ---- inp ->| dial_ota                    |     | dial_filter   |---> out
                  | dial_inpair, mirror load,   |     | r_filt c_filt |
                  | second stage, miller cap    |     | pmos follower |
                  +-----------------------------+     +---------------+
                     ^ six phases       ^ pbias               ^ pbias
  clk --> dial_clkdrv                   |                     |
  ibias --> dial_bias ------------------+---------------------+
  rng --> range decoder inside dial_feedback
  trim0..trim5 --> dial_trim in dial_ota: phase-steered current from dp or dn
  pd --> dial_bias, buffered to every block: bias, tail, phases and follower off
  dial_clamp: inn to vref, closed while vota sits near vss (overload) and in power-down
```

## Results

Every figure below comes from the `signoff run signoff/dial.toml` of one `.ci/run`
on a clean clone of commit 44e8355, on 8 cores, as the worst over the five corners of the
specification and, where a row has samples, over its fixed-seed mismatch
samples. Every configuration ended with SIGNOFF PASS. "Channel" figures come
from the whole channel with every leaf from its Magic extraction (capacitance
only) and the wire loads between blocks estimated. "Model" figures come from
model/dial_model.py, fed by simulations of each block alone at the corner.
doc/datasheet.rst lists every row.

| Row | Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| main function, typical | main.gain_error_pct | at most 7 % | 0.91 % | tt | channel |
| main function, every corner | main.gain_error_pct | at most 25 % | 16.1 % | ss_hot | channel |
| (1) range ratio, 30 mismatch samples | ratio.ratio | 9.9 to 10.1 | 9.948 | ff_cold, sample 2 | channel |
| (2) bandwidth, high range | bandwidth.bw_high_khz | at least 8 kHz | 9.80 kHz | ss_hot | channel |
| (2) bandwidth, low range | bandwidth.bw_low_khz | at least 80 kHz | 87.2 kHz | ss_hot | channel |
| (3) phase margin, high range | loop.pm_high_deg | at least 50 deg | 109.3 deg | ff_hot | channel |
| (3) phase margin, low range | loop.pm_low_deg | at least 50 deg | 103.3 deg | ff_hot | channel |
| (4) input noise, 1 Hz to 10 kHz, high range | noise.in_high_pa | at most 50 pA | 19.0 pA | ff_hot | channel, .noise in each static phase |
| (5) supply rejection at 100 kHz, high range | psrr.psrr_high_db | at least 30 dB | 43.1 dB | ss_cold | channel |
| (5) supply rejection at 100 kHz, low range | psrr.psrr_low_db | at least 30 dB | 44.2 dB | ss_hot | channel |
| (6) ripple, low range, 20 mismatch samples | ripple.ripple_low_mvpp | at most 3 mV pp | 1.47 mV pp | ff_cold, sample 5 | channel |
| (7) supply current | supply.idd_ua | at most 250 uA | 94.5 uA | tt | channel |
| noise model against the transistors | model.noise_agreement_db | at most 1 dB | 0.114 dB | ss_hot | model against the channel's own .noise |
| stretch: switched noise estimate, cycling factor 1 | model.noise_switched_pa | at most 35 pA | 18.5 pA | ff_hot | model |
| power-down supply current, typical | powerdown.pd_idd_na | at most 100 nA | 1.08 nA | tt | channel |
| power-down supply current, every corner | powerdown.pd_idd_na | at most 1000 nA | 499 nA | ff_hot | channel |
| power-down vref current, less the sensor's | powerdown.pd_vref_na | at most 100 nA | 1.9 nA | ff_hot | channel |
| wake-up to 1% of full scale | wakeup.wake_us | at most 100 us | 55.6 us | ss_cold, high range | channel |
| trim residual, code found at 27 C and 1.8 V, 30 mismatch samples | trim.trim_residual_mv | -0.5 to 0.5 mV | 0.240 mV | ss_cold, sample 25 | dial_ota with the bias |
| low-range ripple with that code, 10 mismatch samples | trim_ripple.trimmed_ripple_mvpp | at most 1.0 mV pp | 0.596 mV pp | ff_cold, sample 8 | channel |
| one code's step of the offset difference | trim_step.trim_step_mv | 0.144 to 0.24 mV | 0.199 mV | ss_cold | dial_ota with the bias |

The noise figure is an estimate from .noise in each static phase, weighted by the
duty cycle. ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of the clocked circuit is not simulated directly.

The project's own rows are met at every corner too. Among them: overload
recovery 92.2 us at ss_cold with the clock running (at most 100 us), the
clamp's leakage into inn 0.73 pA at ff_hot (at most 300 pA), noise at most 20 pA and supply rejection at
least 40 dB as design margins, and the phase sequence with 10 mismatch samples
at ss_cold and ff_cold (td from 3.19 to 9.23 ns against 3 to 10 ns, and no
overlap of a reset with its steering switch at ss_cold, ss_hot and ff_cold).
Each drawn leaf is also judged alone by its own configuration (see Layout):
zero DRC errors, an LVS match and its own rows at each corner. The planted
faults are caught: a pair unit on the wrong well (LVS) and a pair unit at
another length (pair_offset_difference) in dial_inpair, a dummy's strap drawn
on an rf_high unit (LVS) in dial_feedback, and in the channel a sense gate drawn
on the wrong branch (rf_high) and the trim's dp steering drawn to the wrong
phase for a negative code (trim_residual). `signoff/pending` is empty.

Every row of the specification holds untrimmed, with the trim pins (trim0 to
trim5) at code 0. The trim cancels the two input pairs' offset difference,
which sets most of the low range's ripple, with a code that is found once at
test at 27 C and 1.8 V and then held. doc/datasheet.rst gives the procedure.

## Layout

Every leaf is drawn, each by a short Magic script with the PDK's device
generators, extracted with capacitance only and simulated from that extraction
in every bench of `signoff/dial.toml`. Areas are the configurations'
`CELL.area_um2` figures.

| Block | Area | Matching | Its own rows (`signoff/CELL.toml`) | Image |
|---|---|---|---|---|
| dial_inpair | 14,534 um2 | pair units in a two-row common centroid with dummies, one orientation | pair_offset_difference, 30 samples | [doc/dial_inpair.png](doc/dial_inpair.png) |
| dial_stage2 | 24,604 um2 | mirror load interdigitated A B B A with dummies, Cc in four MIM units with rz beside them | stage2_gain_bandwidth, stage2_phase_margin | [doc/dial_stage2.png](doc/dial_stage2.png) |
| dial_feedback | 18,526 um2 | 22 rf units in one array with a dummy at each end and rf_low at the centre | network_pole_high, network_pole_low, rf_ratio (30 samples) | [doc/dial_feedback.png](doc/dial_feedback.png) |
| dial_filter | 16,327 um2 | follower in one n-well on out, source units in one row, c_filt beside | filter_pole, follower_psrr | [doc/dial_filter.png](doc/dial_filter.png) |
| dial_bias | 15,622 um2 | mirror units A B B A with the cascodes beside them | pbias_psrr | [doc/dial_bias.png](doc/dial_bias.png) |
| dial_trim | 4,354 um2 | 4 diode and 31 sink units in one common-centroid row with a dummy at each end, every bit mirrored about the centre | trim_unit_step, trim_handover_charge | [doc/dial_trim.png](doc/dial_trim.png) |
| dial_clkdrv | 15,303 um2 | input gates, delay stages with their resistors and capacitors and the taps in one row, pair b's decode and its mirror image for pair a in another | driver_phase_delay and the three overlap rows | [doc/dial_clkdrv.png](doc/dial_clkdrv.png) |
| dial_clamp | 3,679 um2 | the switch and the four diode units in a p-well on vref inside a deep n-well on vdd, the reference, sense and driver NMOS in the substrate | clamp_vref_current, clamp_closing | [doc/dial_clamp.png](doc/dial_clamp.png) |

The kit's mismatch models depend on W·L alone, so no simulated figure sees a
centroid, an interdigitation or a dummy.

## Use

On a fresh clone, `make main` runs the channel and `make test` runs the
project's tests. Every target that simulates first draws each drawn leaf whose
GDS in `build/gds/` is missing or older than its script.

| Command | What it does |
|---|---|
| `make main` | runs the main bench at the typical corner and prints its figures with their units and the rows' verdicts (about 10 minutes on one core with every leaf extracted, said before it starts), the whole output in `build/main.log` |
| `make test` | runs the project's tests (the model, the netlist rule check, the plot and table scripts, with their cases) |
| `make layout` | draws every leaf that has a script `layout/CELL.tcl` in Magic into `build/gds/CELL.gds`, with Magic's output in `build/layout_CELL.log` |
| `make signoff` | runs the whole sign-off of `signoff/dial.toml` |
| `make crossings` | runs the short benches at the crossings of supply, temperature, process and passives in `sweeps/crossings.toml` (outside CI) |
| `make runts` | runs the clock driver's interlock against runts of every width from 3 to 11.95 ns in `sweeps/runts.toml` (outside CI) |
| `make pd-cases` | runs the power-down cases of `sweeps/powerdown.toml` at the five corners: a pd pulse during an overload and with the clock stopped, and 3 uA on the high range in power-down (outside CI) |
| `make transfer` | measures the transfer from pair offset difference to ripple (outside CI) |
| `make layout-image` | remakes `doc/CELL.png` of every drawn leaf from the built GDS |
| `make inpair-sizes` | draws copies of dial_inpair at other pair-unit sizes and runs their DRC and LVS (outside CI) |
| `make datasheet` | runs the curve benches of `sweeps/datasheet.toml` and the model bench at tt and plots the datasheet's typical curves into `doc/` (outside CI) |
| `make characteristics RUN=...` | types the datasheet's characteristics into `doc/characteristics.rst` from the `build/signoff/` folders of a whole sign-off, naming the run: every row, and the transimpedance, output levels and input offset from the run logs |

These tools come with the machine and are not installed by the project:
Magic, netgen, KLayout, ngspice 45, the sky130A PDK under `$PDK_ROOT` and the
`signoff` command, which judges every row of the specification from the
project's benches (read `signoff help`). Debian has no magic package and its
ngspice is 44.2, so `.ci/run` only checks for them and stops with a message
where one is missing or ngspice is older than 45. It installs numpy and pytest
from PyPI with pip where Python lacks them, and make and python3 from Debian
where they are missing. The model and scripts need Python 3.11 or later.
Outside CI, `make test` needs numpy and pytest and `make datasheet` needs
matplotlib as well (`python3 -m pip install numpy pytest matplotlib`), and each
target says so where one is missing.

The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## Files

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block: the leaf cells dial_bias, dial_inpair, dial_stage2, dial_trim, dial_clkdrv, dial_feedback, dial_filter and dial_clamp, and the levels above dial_ota and dial |
| `layout/` | one Magic script a drawn leaf, the drawing primitives that they share, and the script that renders a cell's image |
| `sweeps/` | configurations that CI does not run: the crossings, the runt sweep, the offset transfer and the datasheet curves |
| `bench/` | plain ngspice testbenches, one for each family of figures, the shared fixture, and the trim search (`bench/trim.py`), which drives ngspice in pipe mode |
| `signoff/` | the sign-off configurations of the channel and of each drawn leaf, their locked limits and the pending list |
| `model/` | the channel's small-signal and noise model, its command bench and the block decks that the bench runs |
| `tools/` | the netlist rule check, and the script that prints a run's figures with their units |
| `tests/` | tests of the model, the trim search and the scripts, with their cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its generated table and plots and their scripts, the design review table, the design notes and one image a drawn leaf |
