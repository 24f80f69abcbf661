# NESVO: simulation, tests and sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TOP_RUN := build/signoff/nesvo.sim.top/spec/top/tt

.PHONY: all deps tools sim report crossings layout extract merge-check layout-picture flow flow-picture datasheet plots results test unit signoff pending clean

all: sim

deps:
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# tools the benches and checks call; a missing one fails here, never later as a skip
tools:
	@for tool in ngspice signoff magic netgen iverilog vvp yosys openroad sta; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "missing kit: sky130A under PDK_ROOT"; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "missing: the klayout module in $(PYTHON_EXE)"; exit 1; }
	@test -f "$${FLOW_HOME:-/opt/orfs/flow}/Makefile" || { echo "missing: OpenROAD-flow-scripts under FLOW_HOME"; exit 1; }

# main job: the whole circuit at tt, with a plot of its outputs
sim: deps tools
	signoff sim signoff/nesvo.toml top --corner tt
	$(PYTHON) scripts/plot_top.py $(TOP_RUN) doc/top_tt.png

# first-cut design report: operating point at every corner, capacitance budget and start-up parts
# These benches probe and alter devices inside the core, which extraction renumbers, so they
# always simulate the schematic.
report: deps tools
	@for corner in tt ss_cold ss_hot ff_hot; do signoff sim signoff/nesvo.toml oppoint --corner $$corner --schematic; done
	@signoff sim signoff/nesvo.toml caps --corner tt --schematic
	@for corner in tt ss_cold ss_hot; do signoff sim signoff/nesvo.toml parts --corner $$corner --schematic; done

# short benches at the crossings of the specification's ranges, outside CI
# Narrow a run with CROSSING_BENCHES and CROSSING_CORNERS; every run is tried, and any failure
# fails the target at the end.
CROSSINGS := crossings/nesvo_crossings.toml
CROSSING_BENCHES ?= tune gm startup buffer bias stress tankbias
CROSSING_CORNERS ?= $(shell $(PYTHON) -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('$(CROSSINGS)', 'rb'))['corner']))")
crossings: deps tools
	@test -n "$(CROSSING_CORNERS)" || { echo "no corners in $(CROSSINGS)"; exit 1; }
	@mkdir -p build/crossings
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    log=build/crossings/$$bench-$$corner.log; \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner -j 1 --out build/crossings/$$bench-$$corner \
	      >$$log 2>&1 || status=1; \
	    cat $$log; \
	    ! grep -q "exited with\|gave no value\|ngspice: Error" $$log || status=1; \
	  done; \
	done; \
	exit $$status

# drawn core, and its picture for the docs
layout:
	$(PYTHON_EXE) layout/nesvo_core.py --out build/layout/nesvo_core.gds

# Magic's extraction of the drawn core. The raw netlist keeps Magic's fingers, with the metal
# resistor bodies' capacitance moved onto their ends (read from Magic's own files in the
# extraction's run folder); the merged one combines the parallel fingers for simulation.
MAGIC_RUN := build/signoff/nesvo_core_extract.extract.nesvo_core/cells/nesvo_core
extract: layout
	signoff extract layout/nesvo_core_extract.toml nesvo_core
	$(PYTHON) scripts/resistor_bodies.py build/extracted/nesvo_core.spice $(MAGIC_RUN) build/extracted/nesvo_core_raw.spice
	$(PYTHON) scripts/merge_fingers.py build/extracted/nesvo_core_raw.spice build/extracted/nesvo_core_merged.spice
	$(PYTHON) scripts/wiring_resistance.py build/extracted/nesvo_core_raw.spice

# the merged extraction against Magic's own fingers at a slow and a fast corner, outside CI;
# every run is tried, and a failed run or a figure outside its bound fails the target at the end
MERGE_CHECK := merge_check/nesvo_merge_check.toml
MERGE_CHECK_CORNERS ?= ss_hot ff_hot
merge-check: deps tools extract
	@mkdir -p build/merge_check
	@status=0; \
	for netlist in merged raw; do \
	  for corner in $(MERGE_CHECK_CORNERS); do \
	    for bench in tune_ends gm; do \
	      run=build/merge_check/$$netlist-$$bench-$$corner; \
	      signoff sim $(MERGE_CHECK) $$bench --corner $$corner -D netlist=$$netlist -j 2 --out $$run \
	        >$$run.log 2>&1 || status=1; \
	      cat $$run.log; \
	    done; \
	  done; \
	done; \
	$(PYTHON) scripts/merge_check.py build/merge_check $(MERGE_CHECK_CORNERS) || status=1; \
	exit $$status

layout-picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/nesvo_core.gds doc/nesvo_core_layout.png

# band search through the stock OpenROAD flow on sky130hd, then OpenSTA at slow and fast
flow:
	bash flow/run_flow.sh

flow-picture:
	$(PYTHON_EXE) flow/layout_picture.py build/flow/results/sky130hd/nesvo_band_search/base/6_final.gds doc/nesvo_band_search_layout.png

# datasheet plots from the run folders of the last `make test`; PLOT_LABEL names that run, and
# `make datasheet` writes them into doc/ instead of build/plots
SPEC_RUNS := build/signoff/nesvo/spec
PLOT_LABEL ?= make test of $(shell git rev-parse --short HEAD 2>/dev/null || echo "this tree")
PLOT_DIR := build/plots
datasheet: PLOT_DIR := doc
plots datasheet:
	$(PYTHON) scripts/plot_datasheet.py --spec $(SPEC_RUNS) --out $(PLOT_DIR) --label "$(PLOT_LABEL)"

# results tables of the last signoff run, for the datasheet
results:
	$(PYTHON) scripts/results_table.py signoff/nesvo.toml $(SPEC_RUNS)/values.csv
	$(PYTHON) scripts/results_table.py signoff/nesvo_core.toml build/signoff/nesvo_core/spec/values.csv

unit: deps
	$(PYTHON) -m pytest -q tests

# every configuration; the open list is printed whatever the verdict, and the verdict decides
signoff: tools
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	$(PYTHON) scripts/bench_times.py || status=1; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@test -f signoff/pending || { echo "missing: signoff/pending"; exit 1; }
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending || echo "(nothing open)"

test: unit extract signoff plots results

clean:
	rm -rf build
