CONFIG := signoff/gelid_window.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)
RANGES := slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high,typical_cold,typical_hot
VENV := build/venv

# every python3 of the recipes and of signoff's benches is the project's environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all layout test gmid clamp powerup injection disabled pincap startup ranges review plots clean

all: layout
	$(SIM) crossing220 --corner tt

layout: $(VENV)/requirements.txt
	python3 layout/gelid_window.py

test: layout
	cat signoff/pending
	python3 -m pytest -q tests
	set -e; for config in $(CONFIGS); do signoff run $$config; done

gmid: $(VENV)/requirements.txt
	python3 -m gelid.gmid

clamp: layout
	$(SIM) clamp --corner tt,slow_cold,fast_hot
	$(SIM) linemax --corner tt,slow_cold,fast_hot

powerup: layout
	$(SIM) powerup --corner tt

injection: layout
	$(SIM) injection --corner tt,slow_cold,fast_hot --at fraction=1e-2,2e-2,3e-2,1.78e-1,1.98e-1

disabled: layout
	$(SIM) disabled --corner slow_cold,fast_hot

pincap: layout
	$(SIM) pincap --corner tt,slow_cold,fast_hot

# the bench's start-up runs, one at each line case, take EN 15, 12, 10 and 8 us before the crossing
startup: layout
	$(SIM) enable --corner slow_cold --at lead=15u,12u,10u,8u

ranges: layout
	set -e; for bench in clamp ref bias and hysteresis crossing220 crossing110 enable; do \
		signoff sim benches/ranges.toml $$bench --corner $(RANGES); done

review: clamp powerup injection disabled pincap startup

# matplotlib is not installed by CI, so the plots are drawn here
plots: layout $(VENV)/requirements-plots.txt
	$(SIM) crossing220 --corner tt
	$(SIM) hysteresis --corner tt,slow_cold,fast_hot
	$(SIM) model --corner tt,slow_cold,fast_hot
	python3 doc/plots.py

# python environment
# the environment keeps a copy of each pinned file it was built from, and is built anew when the pins change
$(VENV)/requirements.txt: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	cp requirements.txt $@

$(VENV)/requirements-plots.txt: requirements-plots.txt $(VENV)/requirements.txt
	$(VENV)/bin/pip install -q -r requirements-plots.txt
	cp requirements-plots.txt $@

clean:
	rm -rf build
