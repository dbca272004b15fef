# benilo

CONFIG := signoff/benilo.toml
PYTHON ?= python3

.PHONY: deps test unit signoff lane plots ring deskew routes clean

# Project tests, then the whole sign-off run
test: unit signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Long-route lane at the typical corner, with its eye plot
lane: deps
	signoff sim $(CONFIG) lane_long --corner tt
	$(PYTHON) scripts/plot_eye.py build/signoff/benilo.sim.lane_long/spec/lane_long/tt doc/eye_long_tt.png

plots: lane
	$(PYTHON) scripts/plot_routes.py

# Block benches at one corner (CORNER=tt, ss_hot or ff_cold); no corner bears on the routes
CORNER ?= tt
ring deskew:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

routes:
	signoff sim $(CONFIG) route_long
	signoff sim $(CONFIG) route_short

clean:
	rm -rf build
