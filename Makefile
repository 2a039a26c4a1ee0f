# quench: build, the main run and the tests

SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LOCKED  := $(wildcard signoff/*.limits.toml)

.PHONY: all setup tools layout pictures tt test unit signoff clean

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

setup:
	@python3 -c "import pytest" 2>/dev/null || python3 -m pip install --quiet pytest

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
