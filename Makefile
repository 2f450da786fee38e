PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SIM := build/signoff/bazlo.sim

.PHONY: lock test unit signoff osc dcc blocks plots deps tools clean

lock: deps tools
	$(SIGNOFF) sim signoff/bazlo.toml loop --corner $(CORNER)
	$(PYTHON) model/plot_lock.py $(SIM).loop/spec/loop/$(CORNER) doc/plots/lock_transient.png

test: unit signoff

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps tools
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "pending items:"; cat signoff/pending

osc: deps tools
	$(SIGNOFF) sim signoff/bazlo.toml osc --corner $(CORNER)

dcc: deps tools
	$(SIGNOFF) sim signoff/bazlo.toml dcc --corner $(CORNER)

blocks: deps tools
	@for bench in divider pump window_monitor powerup; do \
		$(SIGNOFF) sim signoff/bazlo.toml $$bench --corner $(CORNER) || exit 1; \
	done

plots: osc
	$(PYTHON) model/plot_bands.py doc/plots/tuning_$(CORNER).png \
		"$(CORNER) -40 C" $(SIM).osc/spec/osc/$(CORNER)_temp_-40 $$(awk '/name = "$(CORNER)"/{f=1} f && /^vdd/{print $$3; exit}' signoff/bazlo.limits.toml) \
		"$(CORNER) 125 C" $(SIM).osc/spec/osc/$(CORNER)_temp_125 $$(awk '/name = "$(CORNER)"/{f=1} f && /^vdd/{print $$3; exit}' signoff/bazlo.limits.toml)

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

tools:
	@for tool in ngspice $(SIGNOFF); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

clean:
	rm -rf build
