PYTHON ?= python3
CONFIG := signoff/leotap.toml
CORNERS := ss_cold ff_hot sf_cold fs_hot

.PHONY: all setup lint test demo flow signoff ripple-corners setup-hold layout layout-plot clean

all: lint layout

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest

lint:
	$(PYTHON) -m leotap.lint cells

test: lint
	$(PYTHON) -m pytest -q tests

demo: layout
	signoff sim $(CONFIG) demo --corner tt --out build/demo
	@cat build/demo/spec/demo/tt/command.log

flow:
	$(PYTHON) -m leotap.flow

signoff: layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# The ripple row binds at tt alone; these runs record the other corners (make -j4 runs them
# side by side).
ripple-corners: $(addprefix build/ripple_,$(CORNERS))

build/ripple_%: layout
	signoff sim $(CONFIG) ripple --corner $* --out $@

# Setup and hold times for the datasheet (make -j2 runs both corners side by side).
setup-hold: build/setup_hold_ss_cold build/setup_hold_ff_hot

build/setup_hold_%: layout
	signoff sim $(CONFIG) setup_hold --corner $* --out $@

# The core's layout is built from its script, never committed. Magic carries on past an
# error in a script, so the build is judged by the GDS it leaves.
layout:
	rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl </dev/null
	test -s build/layout/core.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png

clean:
	rm -rf build
