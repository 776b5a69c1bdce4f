# ----------------------------------------------------------------------------
# Makefile   netlists, layouts, tests and sign-off of Tafloc
# ----------------------------------------------------------------------------
export PDK         := ihp-sg13g2
export PDK_ROOT    ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
unexport KLAYOUT_PATH

PYTHON311 ?= $(firstword $(shell command -v python3.11) $(wildcard /root/.pyenv/versions/3.11*/bin/python3.11))
VENV      ?= .venv
PY        := $(VENV)/bin/python
BASE      := $(VENV)/base.installed
HDL21     := $(VENV)/hdl21.installed
CONFIGS   := $(patsubst signoff/%.limits.toml,%,$(wildcard signoff/*.limits.toml))
BUILT     := $(filter $(CONFIGS),$(basename $(notdir $(wildcard signoff/*.toml))))

# Every cell and variant of tafloc/sizing.py. Expanded where it is used, so
# that the venv exists by then.
CELLS     = $(shell $(PY) -c 'from tafloc import sizing; print(*sizing.ALL)')
RESISTOR_CELLS = $(shell $(PY) -c 'from tafloc import sizing; print(*(name for name, cell in sizing.ALL.items() if cell["primitive"] == "resistor_pair"))')

# Netlist writer, hdl21 or plain. The plain path neither installs nor imports
# Hdl21, so its tests leave out those marked hdl21.
NETLIST   ?= hdl21
WRITER    := $(if $(filter hdl21,$(NETLIST)),$(HDL21))
SELECT    := $(if $(filter plain,$(NETLIST)),-m "not hdl21")

.PHONY: all netlists layouts check-parts magic bodies check-resistors example signoff test probes venv clean

all: netlists layouts check-parts check-resistors bodies signoff

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
venv: $(BASE) $(WRITER)

# Stamps, because bin/python is a link to the interpreter the venv was made from
$(BASE): requirements.txt
	@test -n "$(PYTHON311)" || { echo "no Python 3.11 found (set PYTHON311)"; exit 1; }
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	@touch $(BASE)

$(HDL21): requirements-hdl21.txt $(BASE)
	$(PY) -m pip install --quiet -r requirements-hdl21.txt
	@touch $(HDL21)

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
netlists: $(BASE) $(WRITER)
	@test "$(NETLIST)" = hdl21 || test "$(NETLIST)" = plain || { echo "NETLIST is '$(NETLIST)': use hdl21 or plain"; exit 1; }
	$(PY) -m tafloc.netlist $(if $(filter plain,$(NETLIST)),--plain )--out cells $(CELLS)

# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder, so every KLayout run gets a folder of its own.
layouts:
	@scratch=$$(mktemp -d); \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$scratch klayout -zz -r layout/build.py; status=$$?; \
	rm -rf $$scratch; exit $$status

example:
	@scratch=$$(mktemp -d); \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$scratch klayout -zz -r examples/sink_mirror.py; status=$$?; \
	rm -rf $$scratch; exit $$status

check-parts: $(BASE)
	@test -n "$(CELLS)" || { echo "no cell names read from tafloc/sizing.py"; exit 1; }
	$(PY) -m tafloc.checks.parts $(CELLS:%=build/gds/%.gds)

# Cells with resistor bodies are signed off on build/bodies/CELL.spice, which
# their configuration names as $$tied_CELL. Setting it empty with -D gives
# Magic's own netlist, which goes to build/magic.
magic: $(BASE)
	@set -e; for config in $(BUILT); do \
	  cells=$$($(PY) -m tafloc.netlist.tie_back --list signoff/$$config.toml); \
	  test -n "$$cells" || continue; \
	  echo "signoff extract --to build/magic signoff/$$config.toml $$cells"; \
	  signoff extract $$(printf -- '-D tied_%s= ' $$cells) --to build/magic signoff/$$config.toml $$cells; \
	done

# every rsil and rppd body tied back to the middle of its own segment
bodies: magic
	@set -e; for config in $(BUILT); do \
	  cells=$$($(PY) -m tafloc.netlist.tie_back --list signoff/$$config.toml); \
	  test -n "$$cells" || continue; \
	  $(PY) -m tafloc.netlist.tie_back --extracted build/magic --out build/bodies $$cells; \
	done

# signoff's LVS compares the merged resistors but not their bulk terminals
# or the order of their segments, so each extracted segment is compared here.
check-resistors: magic
	@test -n "$(RESISTOR_CELLS)" || { echo "no resistor cells read from tafloc/sizing.py"; exit 1; }
	$(PY) -m tafloc.checks.resistors $(RESISTOR_CELLS)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
signoff:
	@status=0; for config in $(BUILT); do \
	  start=$$(date +%s); \
	  signoff run -v signoff/$$config.toml || status=1; \
	  echo "signoff $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# one pytest-xdist worker a core, each with run folders of its own
JOBS ?= $(shell nproc)

test: $(BASE) $(WRITER) netlists layouts check-parts check-resistors bodies
	@test -z '$(SELECT)' || echo "NETLIST=plain: the tests marked hdl21 (the Hdl21 writer and its comparison with the plain writer) are not run"
	$(PY) -m pytest -q -n $(JOBS) --durations=20 $(SELECT) tests
	$(MAKE) --no-print-directory signoff

probes:
	@for deck in benches/probes/*.sp; do \
	  run=build/runs/$$(basename $$deck .sp); \
	  mkdir -p $$run; \
	  cp $$deck $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $$run/; \
	  (cd $$run && ngspice -b $$(basename $$deck) > run.log 2>&1) || { cat $$run/run.log; exit 1; }; \
	  grep -q " = " $$run/run.log || { echo "$$deck printed no figure"; exit 1; }; \
	  echo "$$deck:"; grep " = " $$run/run.log; \
	done

clean:
	rm -rf build spec
