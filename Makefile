# quench: build, the main run and the tests

SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LOCKED  := $(wildcard signoff/*.limits.toml)

.PHONY: all setup tools layout pictures tt op-seeds test unit signoff datasheet clean

all: cosim layout

include rtl/rtl.mk

tools:
	@for tool in ngspice verilator iverilog python3 $(SIGNOFF); do \
	    command -v $$tool >/dev/null 2>&1 || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" || \
	    { echo "missing kit: ihp-sg13g2 under PDK_ROOT ($$PDK_ROOT)" >&2; exit 1; }
	@test -f "$$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" || \
	    { echo "missing library: sg13g2_stdcell SPICE under PDK_ROOT" >&2; exit 1; }
	@python3 -c "import pytest" 2>/dev/null || { echo "missing Python package: pytest" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "missing Python package: klayout ($(PYTHON_EXE))" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib" || \
	    { echo "missing kit PCells: ihp-sg13g2 KLayout library under PDK_ROOT" >&2; exit 1; }

# drawn blocks
LAYOUTS := build/gds/pzc.gds build/gds/amp_ota.gds build/gds/amp_feedback.gds

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/draw.py | tools
	$(PYTHON_EXE) layout/draw.py build/gds

# layout pictures for the README, committed
pictures: $(LAYOUTS)
	for cell in pzc amp_ota amp_feedback; do \
	    klayout -zz -r layout/picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/layout_$$cell.png || exit 1; done

# the whole circuit at the typical corner
tt: tools cosim layout
	$(SIGNOFF) sim signoff/quench.toml frontend --corner tt

# threshold at ss_cold on a seed whose operating points once needed source stepping
# (doc/operating_point.md)
OP_SEED ?= 1

op-seeds: tools cosim layout
	$(SIGNOFF) sim signoff/quench.toml threshold --corner ss_cold --samples 60 --seed $(OP_SEED) -j 2 \
	    --out build/op-seeds

setup:
	@python3 -c "import pytest" 2>/dev/null || python3 -m pip install --quiet pytest
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib

# datasheet curves, all drawn from the sign-off run. Note that `make tt` runs into the
# sign-off run's folder and empties it, so the curves are drawn after `make signoff` and
# before any `make tt`.
SIGNOFF_OUT := build/signoff/quench

datasheet: setup
	@test -f $(SIGNOFF_OUT)/report.json || { echo "datasheet: no sign-off report at $(SIGNOFF_OUT)/report.json; run make signoff first" >&2; exit 1; }
	python3 tools/plot_network.py $(SIGNOFF_OUT) doc/network_tt.png
	python3 tools/plot_counting.py doc/counting.png $(addprefix $(SIGNOFF_OUT)/spec/model/,tt ss_cold ff_hot)
	python3 tools/plot_frontend.py $(SIGNOFF_OUT)/spec/frontend/tt/frontend.dat doc/frontend_tt.png
	python3 tools/plot_threshold.py $(SIGNOFF_OUT) doc/threshold.png --signoff
	python3 tools/plot_delay.py doc/delay.png $(SIGNOFF_OUT) --signoff

unit: setup tools cosim
	python3 -m pytest -q tests
	sh tests/logic/run.sh

signoff: tools cosim layout
	@status=0; for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
	    $(SIGNOFF) run $$config || status=1; done; \
	echo "pending (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending | sed 's/^/  /'; exit $$status

test: unit signoff

clean:
	rm -rf build
