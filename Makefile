PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DESIGN := designs/miller_opamp.json
BENCHES := ac loop noise startup cmfb integrator
BENCH_DECKS := $(BENCHES:%=build/benches/%.sp)
CONFIG := signoff/miller_opamp.toml

# the kit's tools read these from the environment, and a fresh shell may have neither
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: size first_sizing test venv tables start agreement papers netlist benches layout unit signoff judge shifts clean
.DELETE_ON_ERROR:

# sizing is the main job; every later step reads the committed design file. The sizing searches, extracts and
# judges its finalists and writes the design file only when one meets every row after extraction; otherwise it
# stops naming the rows that bind, and the design file stays the hand first sizing's (make first_sizing).
SEED ?= 1
BUDGET ?=
size: venv tables
	$(PY) -m hibit.equations.start
	$(PY) -m hibit.optimise.sizing --seed $(SEED) $(if $(BUDGET),--budget $(BUDGET))
	$(PY) tests/faults/make_patches.py
	$(MAKE) signoff

first_sizing: venv tables
	$(PY) -m hibit.first_sizing
	$(PY) tests/faults/make_patches.py

# Sign-off reads only the netlist, benches and layout, so it runs beside the device tables and the unit tests,
# which fill the cores that its serial steps leave idle; its output is printed whole when it ends.
test: venv
	@t=$$(date +%s); $(MAKE) --no-print-directory netlist benches layout || exit $$?; echo "step build: $$(( $$(date +%s) - t )) s"
	@mkdir -p build/test; t=$$(date +%s); \
	( $(MAKE) --no-print-directory signoff > build/test/signoff.out 2>&1; echo $$? > build/test/signoff.status; \
	  echo "step signoff: $$(( $$(date +%s) - t )) s" >> build/test/signoff.out ) & \
	status=0; \
	$(MAKE) --no-print-directory tables || status=$$?; echo "step tables: $$(( $$(date +%s) - t )) s"; \
	if [ $$status -eq 0 ]; then u=$$(date +%s); $(MAKE) --no-print-directory unit || status=$$?; \
	  echo "step unit: $$(( $$(date +%s) - u )) s"; fi; \
	wait; cat build/test/signoff.out; \
	signed=$$(cat build/test/signoff.status 2>/dev/null || echo 1); \
	echo "steps beside sign-off and sign-off together: $$(( $$(date +%s) - t )) s"; \
	[ $$status -eq 0 ] && [ $$signed -eq 0 ]
	@$(PY) -m hibit.runtimes

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

# device tables of every corner and temperature, for the design equations
tables: build/tables/.built

build/tables/.built: src/hibit/equations/devices.py signoff/miller_opamp.limits.toml | venv
	$(PY) -m hibit.equations.devices
	touch $@

# the start point is a source like the design file, so only this target rewrites it
start: venv tables
	$(PY) -m hibit.equations.start

# every row of a design file at every condition on the schematic with its wiring estimated; SCHEDULER=tcp://host:port
# sends the runs to a dask.distributed cluster
JUDGED ?= $(DESIGN)
judge: venv tables
	$(PY) -m hibit.cli judge $(JUDGED) $(if $(SCHEDULER),--scheduler $(SCHEDULER)) $(JUDGE_FLAGS)

# the per-row shifts between the wired schematic and the extracted netlist of the committed design, from a sign-off
# run's values.csv (VALUES) named in words (RUN); make judge and signoff extract come first
shifts: venv tables
	$(PY) -m hibit.optimise.shifts --values $(VALUES) --run "$(RUN)"

agreement: venv tables
	$(PY) -m hibit.equations.agreement

papers: venv
	$(PY) -m hibit.equations.papers

netlist: build/netlist/miller_opamp.spice

build/netlist/miller_opamp.spice: $(DESIGN) templates/miller_opamp.spice.j2 | venv
	$(PY) -m hibit.cli netlist

benches: $(BENCH_DECKS)

build/benches/%.sp: templates/benches/%.sp.j2 $(wildcard templates/benches/parts/*.j2) $(DESIGN) templates/miller_opamp.spice.j2 src/hibit/guesses.py | venv
	$(PY) -m hibit.cli benches $*

layout: build/gds/miller_opamp.gds build/lef/miller_opamp.lef

build/gds/miller_opamp.gds build/lef/miller_opamp.lef &: build/netlist/miller_opamp.spice $(DESIGN) $(wildcard src/hibit/layout/*.py) | venv
	$(PY) -m hibit.cli layout

unit: netlist benches tables
	$(PY) -m pytest -q tests

signoff: netlist benches layout
	signoff run $(CONFIG)

clean:
	rm -rf build
