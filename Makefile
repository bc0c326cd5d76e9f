CONFIG := signoff/gelid_window.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)

.PHONY: all test gmid clamp powerup injection disabled pincap review clean

all:
	$(SIM) crossing220 --corner tt

test:
	python3 -m pytest -q tests
	set -e; for config in $(CONFIGS); do signoff run $$config; done

gmid:
	python3 -m gelid.gmid

clamp:
	$(SIM) clamp --corner tt,slow_cold,fast_hot

powerup:
	$(SIM) powerup --corner tt

injection:
	$(SIM) injection --corner tt --at fraction=3e-4,1e-3,4e-3,1e-2,3e-2,1e-1

disabled:
	$(SIM) disabled --corner slow_cold,fast_hot

pincap:
	$(SIM) pincap --corner tt,slow_cold,fast_hot

review: clamp powerup injection disabled pincap

clean:
	rm -rf build
