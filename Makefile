# Cherm: simulation, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/cherm.toml
CORNER ?= tt
CORE := build/extracted/cherm_core.merged.spice

.PHONY: test pytest signoff chain bench logic flow crossings pending clean layout extract plots records lo_range steps

# pytest cases of the model and measurement code, the drawn core, then every sign-off check
test: pytest extract signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)
	signoff run signoff/cherm_core.toml
	$(PYTHON) benches/cpu_total.py build/signoff/cherm build/signoff/cherm_core
	@echo "signoff/pending:"
	@cat signoff/pending

# whole chain at one corner, with its figures
chain: $(CORE)
	signoff sim $(CONFIG) chain --corner $(CORNER)

# any one bench at one corner: make bench BENCH=tia_loop CORNER=ss_cold
# gm_path and gm_match probe the core's devices by name: add SIMFLAGS=--schematic
bench: $(CORE)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(SIMFLAGS)

# trim register through the OpenROAD flow, with its slack, DRC and antenna figures
flow:
	signoff sim $(CONFIG) flow

# trim register testbench and reset test in Icarus
logic:
	signoff sim $(CONFIG) logic

# shortest benches of every block at the crossed corners, outside CI, into build/crossings
crossings: $(CORE)
	$(PYTHON) crossings/run.py

# quadrature core layout, written to build/layout/cherm_core.gds
layout:
	rm -f build/layout/cherm_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cherm_core.tcl < /dev/null
	test -s build/layout/cherm_core.gds

# extracted core with its parallel fingers merged, the netlist that the benches simulate
extract: layout
	signoff extract layout/extract.toml cherm_core
	$(PYTHON) layout/merge_extracted.py build/extracted/cherm_core.spice build/extracted/cherm_core.merged.spice

# build the extracted core once for the targets that simulate it, and again when its sources change
$(CORE): layout/cherm_core.tcl layout/extract.toml layout/merge_extracted.py
	$(MAKE) extract

# model records over the LO range and temperature, outside CI, into build/records
records: $(CORE)
	signoff sim $(CONFIG) records --corner tt,ss_hot,ff_cold -j 3 --out build/signoff/records
	$(PYTHON) benches/records.py --merge build/signoff/records build/records

# datasheet plots in doc/ from the runs under build/signoff, with matplotlib (the plot extra)
# name the run behind them: make plots PLOTFLAGS='--label "CI run of commit 3366d22"'
plots:
	$(PYTHON) doc/plots.py $(PLOTFLAGS)

pending:
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache

# whole chain over the LO range at tt and ss_hot, outside CI, into build/lo_range
# Each corner runs three ngspice processes at once, so this takes six cores.
lo_range: $(CORE)
	signoff sim $(CONFIG) lo_range --corner tt,ss_hot -j 2 --out build/signoff/lo_range
	$(PYTHON) benches/lo_range.py --merge build/signoff/lo_range build/lo_range

# trim step table from the model bench at the four corners, into model/trim_steps.json and the datasheet
# name the run behind it: make steps STEPS_LABEL="the model run of commit 3366d22"
# The model bench fails while the table is missing or holds another design's steps, after it has
# written each corner's steps.json, and trim_steps.py fails unless all four are there.
steps: $(CORE)
	test -n "$(STEPS_LABEL)"
	-signoff sim $(CONFIG) model --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/signoff/steps
	$(PYTHON) doc/trim_steps.py build/signoff/steps --label "$(STEPS_LABEL)"
