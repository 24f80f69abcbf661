# NESVO: simulation, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TOP_RUN := build/signoff/nesvo.sim.top/spec/top/tt

.PHONY: all deps tools sim report layout layout-picture test unit signoff pending clean

all: sim

deps:
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# tools the benches and checks call; a missing one fails here, never later as a skip
tools:
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "missing kit: sky130A under PDK_ROOT"; exit 1; }

# main job: the whole circuit at tt, with a plot of its outputs
sim: deps tools
	signoff sim signoff/nesvo.toml top --corner tt
	$(PYTHON) scripts/plot_top.py $(TOP_RUN) doc/top_tt.png

# first-cut design report: operating point at every corner, capacitance budget and start-up parts
report: deps tools
	@for corner in tt ss_cold ss_hot ff_hot; do signoff sim signoff/nesvo.toml oppoint --corner $$corner; done
	@signoff sim signoff/nesvo.toml caps --corner tt
	@for corner in tt ss_cold ss_hot; do signoff sim signoff/nesvo.toml parts --corner $$corner; done

# drawn core, and its picture for the docs
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/nesvo_core.py --out build/layout/nesvo_core.gds

layout-picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/nesvo_core.gds doc/nesvo_core_layout.png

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
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

test: unit layout signoff

clean:
	rm -rf build
