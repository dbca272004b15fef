# benilo

CONFIG := signoff/benilo.toml
RING_CONFIG := signoff/ilo_ring.toml
PYTHON ?= python3

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: deps test unit signoff layout ring-merged ring-plot lane params crossed drift slicer-cm tx-duty margin convergence spd-tap flow ring deskew spd slicer model logic routes clean

# Project tests, then the whole sign-off run of every configuration
test: unit signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout ring-merged
	signoff run $(CONFIG)
	signoff run $(RING_CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The drawn ring, rebuilt from its script; signoff compares it with the committed layout/ilo_ring.mag
LAYOUT_OUT ?= build/layout
layout:
	mkdir -p $(LAYOUT_OUT)
	MAG_OUT=$(LAYOUT_OUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/ilo_ring.tcl </dev/null

# Magic's extraction of the committed ring with its parallel fingers merged, which the benches
# simulate; signoff compares it with layout/ilo_ring_merged.spice (LAYOUT_OUT=layout rewrites that).
# The extraction is taken through the ring's own configuration, because $(CONFIG) names the merged
# netlist as the ring's extraction and signoff extract would return that.
ring-merged:
	signoff extract $(RING_CONFIG) ilo_ring
	mkdir -p $(LAYOUT_OUT)
	$(PYTHON) layout/merge_fingers.py build/extracted/ilo_ring.spice $(LAYOUT_OUT)/ilo_ring_merged.spice \
	  --title "ilo_ring, Magic's extraction with parallel fingers merged, written by make ring-merged LAYOUT_OUT=layout"

# Picture of the drawn ring, from the layout just built
ring-plot: layout
	$(PYTHON_EXE) scripts/plot_ring_layout.py

# Long-route lane at the typical corner on the logic's codes, with its eye and training plots
lane: deps
	$(PYTHON) scripts/lane_job.py

# Typical model parameters of both routes for the logic bench, from the model bench at tt
params: deps
	BENILO_MODEL_ROUTES=long,short signoff sim $(CONFIG) model --corner tt
	$(PYTHON) benches/characterise.py --commit build/signoff/benilo.sim.model/spec/model/tt/params.txt model/params_tt.txt

# Recorded runs outside the sign-off
crossed:
	$(PYTHON) sweeps/crossed.py

drift:
	$(PYTHON) sweeps/drift.py

# Slicer common-mode sweep at ss, 1.71 V, -40 C, then the short-route lane there; the lane runs
# even when a sweep point fails, and both results count
slicer-cm:
	python3 sweeps/slicer_cm.py; sweep=$$?; python3 sweeps/lane_at.py short --corner ss_cold --workdir build/slicer_cm/lane && exit $$sweep

# Error-free window of both slicer clocks about the trained point at ss_hot, on both routes: each
# route's lane bench, its pad and clock waveforms replayed into the slicers with the clocks moved,
# then the whole lane at each edge's deskew code (about an hour from a clean checkout, 36 minutes
# measured on lane runs made before).
# MARGIN_ARGS="--long FOLDER --short FOLDER" reads lane runs at ss_hot made before
margin: deps
	$(PYTHON) sweeps/margin.py $(MARGIN_ARGS)

# SPD instants on the long route's own ring tap at tt, ss_hot and ff_cold beside the tap step that
# the parameter file took before, each corner in its own folder under build/spd_tap (about 5
# minutes a corner)
spd-tap:
	$(PYTHON) sweeps/spd_tap.py long --corner tt
	$(PYTHON) sweeps/spd_tap.py long --corner ss_hot
	$(PYTHON) sweeps/spd_tap.py long --corner ff_cold

# Long-route lane at tt with the TX serialiser clock at 45/55 and 55/45 duty cycle
tx-duty:
	python3 sweeps/lane_at.py long --corner tt --tx-duty 0.45,0.55 --workdir build/tx_duty

# Largest time step and relative tolerance of the lane and clock-path decks against a finer run,
# long route at tt, on the codes of one lane bench run; then Gear at 5 ps against 2.5 ps, reusing
# the 5 ps run; then trapezoidal integration at 20, 10 and 5 ps against Gear at 2.5 ps (about 2.5
# hours on 8 cores)
convergence: deps
	$(PYTHON) sweeps/convergence.py long --corner tt --output doc/convergence_tt.md
	$(PYTHON) sweeps/convergence.py long --corner tt --lane build/convergence/bench --reuse \
	  --steps 5,2.5 --reltols 1e-3 --output doc/convergence_tt_fine.md
	$(PYTHON) sweeps/convergence.py long --corner tt --lane build/convergence/bench \
	  --workdir build/convergence_trap \
	  --settings 20:1e-3:7:trap,10:1e-3:7:trap,5:1e-3:7:trap,5:1e-3:7,2.5:1e-3:7 \
	  --output doc/convergence_tt_trap.md

# Both logic tops through ORFS on sky130hd, as the sign-off's flow bench does, then pictures of
# the routed tops (benilo_rx took 40.8 minutes on eight threads in CI)
flow:
	$(PYTHON) flow/run.py build/flow
	$(PYTHON_EXE) scripts/plot_routed.py build/flow

# One bench at one corner (CORNER=tt, ss_hot or ff_cold)
CORNER ?= tt
ring deskew spd model:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

slicer:
	signoff sim $(CONFIG) slicer --samples 30

logic:
	signoff sim $(CONFIG) logic

routes:
	signoff sim $(CONFIG) route_long
	signoff sim $(CONFIG) route_short

clean:
	rm -rf build
