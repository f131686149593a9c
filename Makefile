# Sharne: build the views that sign-off simulates, run the tests, run the main job.
#   make            netlists of every leaf cell, the logic's views, the tuning array's layout and its extraction
#   make test       the project's own tests (pytest)
#   make main       the transistor-level modulator at typical at CODE=$(CODE): figures and a spectrum PNG
#   make signoff    the whole sign-off (signoff run), about an hour on 8 cores
#   make layout     the tuning array's layout (layout/tune_array.tcl in batch Magic) to build/layout/tune_array.mag
#   make layout-png docs/layout.png from the drawn array (tools/layout_png.py, KLayout's Python)
#   make crossings  each block's shortest bench at the corners beyond CI's, to docs/crossings.md (by hand)
#   make wake-cases the wake's sleep and IBIAS cases at the corners where CI runs only the plain wake
#   make top-long   the top bench at typical with the plan's 32 + 256-clock record, by hand (hours)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := clkgen bias ota comparator tune_array sc1 sc2 vcmbuf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CODE ?= 4
CROSSINGS_LABEL ?= Run: make crossings on $(shell date -u +%F) at commit $(shell git rev-parse --short HEAD 2>/dev/null), $(shell nproc) cores.

.PHONY: all netlists test main tools signoff layout layout-png extract crossings wake-cases top-long clean
all: netlists ctrl layout extract

netlists: $(NETLISTS)

.SECONDEXPANSION:
build/xschem/%.spice: cells/$$*/$$*.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (build/xschem/$*.log)"; exit 1; }

include rtl/ctrl.mk

test: tools all ctrl-test
	python3 -m pytest -q tests

# the tools the views, tests and main job run; the Python packages they import are installed if absent
TOOLS := ngspice xschem yosys iverilog vvp magic python3
tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -d $(PDK_ROOT)/sky130A || { echo "missing kit: $(PDK_ROOT)/sky130A"; exit 1; }
	@python3 -c 'import numpy, matplotlib, pytest' 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check numpy matplotlib pytest
	@python3 -c 'import numpy, matplotlib, pytest' || { echo "numpy, matplotlib and pytest could not be installed"; exit 1; }

main: tools all
	@echo "main: the transistor-level modulator at tt, CODE=$(CODE): about 13 minutes of one core; a line a minute"
	python3 benches/top.py --code $(CODE) --corner tt --progress --png build/top/spectrum_code$(CODE).png

signoff: all
	signoff run signoff/sharne.toml

# the tuning array drawn by its Magic script with the kit's rc file; its sign-off is signoff/tune_array.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/layout
	rm -f build/layout/tune_array.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tune_array.tcl < /dev/null > build/layout/tune_array.log 2>&1
	@test -s build/layout/tune_array.mag || { echo "Magic wrote no build/layout/tune_array.mag (build/layout/tune_array.log)"; exit 1; }

# the drawn array's capacitance-only extraction, matched against its schematic, for the benches run by hand
# (make main, make wake-cases); the sign-off extracts it itself
extract: layout netlists
	signoff extract signoff/tune_array.toml tune_array > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	@test -s build/extracted/tune_array.spice || { echo "signoff extract wrote no build/extracted/tune_array.spice"; exit 1; }

PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py

# each block's shortest bench at the crossings beyond CI's corners (crossings/crossings.toml), by hand:
# about 40 minutes on 8 cores; the table, failures too, goes to docs/crossings.md
crossings: tools all
	python3 tools/crossings.py --label "$(CROSSINGS_LABEL)" > build/crossings.md; status=$$?; \
	  cp build/crossings.md docs/crossings.md; exit $$status

# the wake bench's four cases (sleep between sweeps, late and absent IBIAS) at the three corners where CI
# runs only the plain wake, side by side (about 20 minutes on 8 cores); figures in build/wake/CORNER
wake-cases: tools all
	status=0; pids=""; for c in ss0 ss70 ff70; do \
	  python3 benches/macro_run.py wake --corner $$c --all-cases > build/wake-$$c.txt 2>&1 & pids="$$pids $$!"; done; \
	  for p in $$pids; do wait $$p || status=1; done; \
	  for c in ss0 ss70 ff70; do echo "== $$c"; cat build/wake-$$c.txt; done; exit $$status

top-long: all
	python3 benches/top.py --corner tt --settle 32 --record 256

clean:
	rm -rf build
