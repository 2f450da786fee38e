PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CORNERS ?= tt ss ff
SIM := build/signoff/bazlo.sim
# signoff runs JOBS bench runs at once, and the other cores are pool tokens for the second and later
# decks that a command bench runs side by side. JOBS keeps its rule of 5 of 8 cores, which rests on
# the three loop runs, the longest, taking a slot each while two slots carry every other run. The
# split was not measured. Both are expanded once, because make 4.4 hands exported variables to
# $(shell) too.
CORES := $(shell nproc)
ifeq ($(origin JOBS),undefined)
JOBS := $(shell jobs=$$(($(CORES) * 5 / 8)); echo $$((jobs > 0 ? jobs : 1)))
endif
TOKENS := $(shell tokens=$$(($(CORES) - $(JOBS))); echo $$((tokens > 0 ? tokens : 0)))
POOL := $(CURDIR)/build/pool
SIGNOFF_TARGETS := lock full static pump-check signoff osc dcc model logic flow blocks plots

# every signoff run of these targets shares one pool, fault copies of the project too
$(SIGNOFF_TARGETS): export BAZLO_POOL = $(POOL)
$(SIGNOFF_TARGETS): export BAZLO_POOL_TOKENS = $(TOKENS)

.PHONY: lock full static pump-check test unit signoff drift cpu osc dcc model logic flow blocks crossings plots layout layout-plot deps tools clean

lock: deps tools layout
	$(SIGNOFF) sim signoff/bazlo.toml loop --corner $(CORNER) -j $(JOBS)
	$(PYTHON) model/plot_lock.py $(SIM).loop/spec/loop/$(CORNER) doc/plots/lock_transient.png

# whole transistor loop, about 40 minutes of one core a corner; the loop bench reads LOOP_FULL
full: deps tools layout
	@for corner in $(CORNERS); do \
		LOOP_FULL=1 $(SIGNOFF) sim signoff/bazlo.toml loop --corner $$corner --out build/full/$$corner -j $(JOBS) || exit 1; \
	done

# the loop bench with the static run added, which gates no row; the loop bench reads LOOP_STATIC
static: deps tools layout
	LOOP_STATIC=1 $(SIGNOFF) sim signoff/bazlo.toml loop --corner $(CORNER) --out build/static/$(CORNER) -j $(JOBS)

# the top-code pump current at tt against its design value, the check of the pump reference fault
pump-check: deps tools
	$(PYTHON) benches/pump_check.py

# the ngspice processes under make test are sampled over its whole run
test: deps
	$(PYTHON) benches/process_count.py watch build/ngspice_count -- $(MAKE) --no-print-directory unit signoff drift
	$(PYTHON) benches/cpu_time.py total build/unit_cpu $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config))))
	$(PYTHON) benches/process_count.py report build/ngspice_count

unit: deps
	$(PYTHON) benches/cpu_time.py unit build/unit_cpu -- $(PYTHON) -m pytest -q tests

signoff: deps tools layout
	@for config in $(CONFIGS); do \
		echo "signoff run -j $(JOBS) $$config"; \
		$(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done
	@echo "pending items:"; cat signoff/pending

drift: deps
	$(PYTHON) benches/drift.py build/signoff/bazlo

osc: deps tools layout
	$(SIGNOFF) sim signoff/bazlo.toml osc --corner $(CORNER) -j $(JOBS)

dcc: deps tools layout
	$(SIGNOFF) sim signoff/bazlo.toml dcc --corner $(CORNER) -j $(JOBS)

model: deps tools layout
	$(SIGNOFF) sim signoff/bazlo.toml model --corner $(CORNER) -j $(JOBS)

logic: deps tools
	$(SIGNOFF) sim signoff/bazlo.toml logic --corner tt -j $(JOBS)

# the stock OpenROAD flow on bazlo_ctrl, then slack at the slow and fast corners
flow: deps tools
	$(SIGNOFF) sim signoff/bazlo.toml flow --corner tt -j $(JOBS)

blocks: deps tools layout
	@for bench in divider pump window_monitor powerup; do \
		$(SIGNOFF) sim signoff/bazlo.toml $$bench --corner $(CORNER) -j $(JOBS) || exit 1; \
	done

# every block's shortest bench at the crossings of benches/crossings.toml, two runs at a time; outside make test
crossings: deps tools layout
	$(PYTHON) benches/crossings.py run build/crossings doc/crossings.rst -j 2

plots: deps tools layout
	@for corner in tt ss ff; do \
		$(SIGNOFF) sim signoff/bazlo.toml osc --corner $$corner --out build/plots/osc_$$corner -j $(JOBS) || exit 1; \
	done
	$(PYTHON) model/plot_bands.py doc/plots/tuning.png build/plots/osc_*/spec/osc/*_temp_*

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ring.tcl $(CURDIR)/build/layout </dev/null > build/layout/ring.log 2>&1
	@test -s build/layout/ring.gds || { tail -20 build/layout/ring.log; exit 1; }

layout-plot: build/layout/ring.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ring.gds doc/plots/ring_layout.png

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

tools:
	@for tool in ngspice openvaf iverilog yosys magic $(SIGNOFF); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

clean:
	rm -rf build
