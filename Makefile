DRAWN := bridge series_switch comparator bias short_switch short_control rectifier
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NAMES := $(basename $(notdir $(CONFIGS)))

.PHONY: efficiency check test layout lef plots signoff $(NAMES:%=signoff-%) pending comparator-timing offset-mismatch offset-corners switch-only-corners crossings sweep sweep-check band-edges reverse-mismatch threshold-causes datasheet-plots record record-offset record-sweep-check record-band-edges record-reverse-mismatch record-threshold-causes record-macro record-switch-only-corners

efficiency:
	signoff sim signoff/rectifier.toml efficiency_slow --corner tt

check: test layout lef signoff pending

test:
	python3 -m pytest -q tests

# each drawn block, its extraction, and the extraction with its fingers merged for simulation; the macro
# (rectifier) comes last, because it places the blocks' own GDS
layout:
	for block in $(DRAWN); do $(MAKE) --no-print-directory layout-$$block || exit 1; done

# one drawn cell alone, for the planted faults that change one block
layout-%:
	python3 layout/$*.py
	signoff extract signoff/analog/magic.toml $*
	python3 layout/fingers.py build/extracted/$*.spice build/merged/$*.spice

# the macro's abstract for a chip's router, from the GDS that make layout wrote
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
lef: layout
	mkdir -p build/lef
	CELL=rectifier $(MAGIC) layout/lef.tcl </dev/null >build/lef/rectifier.log 2>&1 || { tail -n 3 build/lef/rectifier.log; exit 1; }
	@echo build/lef/rectifier.lef

plots: layout
	for block in $(DRAWN); do python3 layout/plot.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; done

# The rectifier's configuration is one core long for most of its run (its slow-mode benches), so the macro
# and the blocks run beside it. The rectifier's eight and the macro's three runs at a time start the
# switch-only benches early, at the cost of a few runs sharing a core, which the benches' minutes allow
# for; each configuration's output is printed whole when it ends.
signoff:
	@$(MAKE) --no-print-directory -k -j $(words $(NAMES)) --output-sync=target $(NAMES:%=signoff-%)

signoff-rectifier:
	signoff run signoff/rectifier.toml -j 8

signoff-macro:
	signoff run signoff/macro.toml -j 3

$(filter-out signoff-rectifier signoff-macro,$(NAMES:%=signoff-%)): signoff-%:
	signoff run signoff/$*.toml -j 1

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

comparator-timing:
	signoff sim characterisation/comparator.toml comparator_timing --corner tt,ss_cold,ff_hot -j 3 --out build/characterisation/comparator_timing

offset-mismatch:
	signoff sim signoff/rectifier.toml offset --corner tt --samples 300 --out build/characterisation/offset_mismatch

offset-corners:
	signoff sim signoff/rectifier.toml offset --corner ss_cold,ff_hot --out build/characterisation/offset_corners

# the slow switch-only bench at every corner, which CI runs at tt alone
switch-only-corners:
	signoff sim signoff/rectifier.toml switch_only_slow --corner tt,ss_cold,ff_hot -j 3 --out build/characterisation/switch_only_corners

crossings:
	python3 crossings/run.py

# the model over V_P, frequency and storage at each corner, from the recorded model parameters
sweep:
	python3 -m rectifier.sweep --parameters doc/data/model_parameters.csv --out doc/data/sweep.csv --plots doc

# a few sweep points against transistor decks at each corner
sweep-check:
	signoff sim characterisation/sweep_check.toml sweep_check --corner tt,ss_cold,ff_hot -j 3 --out build/characterisation/sweep_check

# each mode at the edges of its band at each corner, transistors beside the model, with each run's CPU time and memory
band-edges:
	signoff sim characterisation/band_edges.toml slow_20hz slow_200hz fast_200hz fast_2khz --corner tt,ss_cold,ff_hot -j 6 --out build/characterisation/band_edges
	python3 -m rectifier.band_edges --report build/characterisation/band_edges

# fast mode on 30 mismatch seeds at ss_cold at 1 and 2 kHz, each with the threshold of its own comparator
reverse-mismatch:
	signoff sim characterisation/reverse_mismatch.toml reverse_mismatch --corner ss_cold --samples 30 -j 6 --out build/characterisation/reverse_mismatch
	python3 -m rectifier.reverse_mismatch --report build/characterisation/reverse_mismatch

# the fast-mode threshold with one of temperature, process and supply moved from tt at a time, and with the reference forced
THRESHOLD_CAUSES := signoff sim characterisation/threshold_causes.toml threshold_causes
threshold-causes:
	$(THRESHOLD_CAUSES) --corner tt,ss_cold,ff_hot -j 3 --out build/characterisation/threshold_causes/corners
	$(THRESHOLD_CAUSES) --corner tt --at temp=-40,85 -j 2 --out build/characterisation/threshold_causes/tt_temperature
	$(THRESHOLD_CAUSES) --corner tt --at vdd=1.2,3.3 -j 2 --out build/characterisation/threshold_causes/tt_supply
	$(THRESHOLD_CAUSES) --corner ss_cold,ff_hot --at temp=27 --at vdd=2.0 -j 2 --out build/characterisation/threshold_causes/process
	$(THRESHOLD_CAUSES) --corner ss_cold --at temp=27 -j 1 --out build/characterisation/threshold_causes/ss_cold_warm
	$(THRESHOLD_CAUSES) --corner ss_cold --at vdd=2.0 -j 1 --out build/characterisation/threshold_causes/ss_cold_supply

# the datasheet's other plots from the recorded data
datasheet-plots:
	python3 doc/plots.py --data doc/data --out doc

# copy finished runs' figures into doc/data, each named by RUN_NAME="..."
record:
	python3 -m rectifier.record --run build/signoff/rectifier --name "$(RUN_NAME)" --out doc/data

record-offset:
	python3 -m rectifier.record --offset build/characterisation/offset_mismatch --offset-name "$(RUN_NAME)" --out doc/data

record-sweep-check:
	python3 -m rectifier.record --sweep-check build/characterisation/sweep_check --sweep-check-name "$(RUN_NAME)" --out doc/data

record-band-edges:
	python3 -m rectifier.record --band-edges build/characterisation/band_edges --band-edges-name "$(RUN_NAME)" --out doc/data

record-reverse-mismatch:
	python3 -m rectifier.record --reverse-mismatch build/characterisation/reverse_mismatch --reverse-mismatch-name "$(RUN_NAME)" --out doc/data

record-threshold-causes:
	python3 -m rectifier.record --threshold-causes build/characterisation/threshold_causes --threshold-causes-name "$(RUN_NAME)" --out doc/data

record-switch-only-corners:
	python3 -m rectifier.record --switch-only-corners build/characterisation/switch_only_corners --switch-only-corners-name "$(RUN_NAME)" --out doc/data

record-macro:
	python3 -m rectifier.record --macro build/signoff/macro --macro-name "$(RUN_NAME)" --out doc/data
