PYTHON := .venv/bin/python
CONFIG := signoff/hopvine.toml

.PHONY: all venv tables rtl test loop logic swaps signoff plots clean crossings wires

all: venv rtl

venv: .venv/.stamp

.venv/.stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# Sizing tables are committed; this remakes them in about half a minute.
tables: venv
	$(PYTHON) scripts/tables.py

rtl: build/rtl/integrator.vvp

build/rtl/integrator.vvp: $(wildcard rtl/*.sv)
	scripts/build_rtl.sh

test: venv rtl
	$(PYTHON) -m pytest tests -q

# The loop at the typical corner: settling run and whole transistor runs.
loop: venv rtl
	signoff sim $(CONFIG) loop --corner tt

# The logic bench on RTL, about two and a half minutes on one core
logic: venv rtl
	signoff sim $(CONFIG) logic --corner tt

# Swap study of the settling run at tt, written to doc/loop-swaps.md (about an hour of CPU on one core)
swaps: venv rtl
	$(PYTHON) scripts/swaps.py

# Each block's shortest bench at the crossings of the ranges, written to doc/crossings.md (outside CI)
crossings: venv rtl
	$(PYTHON) scripts/crossings.py --workers 6

# Every bench at tt with doubled wire loads, written to doc/wire-loads.md (outside CI, about 3.5 CPU-hours).
# The 1x figures come from a sign-off run's values.csv, given later to --page-only --baseline.
wires: venv rtl
	HOPVINE_WORKERS=1 nice $(PYTHON) scripts/wires.py --workers 2

signoff: venv rtl
	signoff run $(CONFIG)

clean:
	rm -rf build sim_build

# Lock transient of the last loop run at tt, into doc/plots (committed, made by scripts/plots.py).
plots: venv
	$(PYTHON) scripts/plots.py build/signoff/hopvine/spec/loop/tt doc/plots
