# beicap-rx build and test

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/beicap_rx.toml
CORNER ?= tt

.PHONY: all venv rtl test lane bench check clean

all: check

# Project venv
$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/stamp

# Synthesis of the logic, failing on an error or a latch
rtl:
	@mkdir -p build/rtl
	@echo "rtl: synthesising rtl/*.sv, log in build/rtl/synth.log"
	yosys -q -l build/rtl/synth.log -p "read_slang rtl/*.sv --top rx_logic; synth -top rx_logic; check -assert; stat" > /dev/null
	@if grep -E '\$$_DLATCH|\$$dlatch|^[[:space:]]*Latch inferred' build/rtl/synth.log; then \
		echo "rtl: latch inferred"; exit 1; fi
	@echo "rtl: synthesis clean, no latch"

# Measurement and model tests
test: venv rtl
	$(PY) -m pytest tests -q

# Typical lane, its figures, its eye plot, the training trace and the bathtub
# The sim exits non-zero while pending rows print no figure, so its status is not used here.
# The plot steps fail when the lane left no waveforms or training results.
LANE_RUN := build/signoff/beicap_rx.sim.lane/spec/lane/$(CORNER)_wire_1.0
lane: venv
	-signoff sim $(CONFIG) lane --corner $(CORNER) --at wire=1
	$(PY) scripts/plot_lane_eye.py $(LANE_RUN) doc/plots/lane_eye_$(CORNER).png
	$(PY) scripts/plot_training.py $(LANE_RUN) doc/plots/training_$(CORNER).png "bench lane at $(CORNER), model"
	$(PY) scripts/plot_bathtub.py $(LANE_RUN)/params.npz $(LANE_RUN)/phase_histograms.json \
		doc/plots/bathtub_$(CORNER).png "bench lane at $(CORNER), model"

# One bench at one corner: make bench BENCH=channel CORNER=tt
bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Tests, then the whole sign-off, then what stays open
check: rtl test
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# Full two-phase detector decision at tt, ss and ff, recorded in doc/detector_decision.txt
detector-decision: venv
	$(PY) benches/detector_decision.py tt ss ff
