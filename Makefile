# beicap-rx build and test

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/beicap_rx.toml
CORNER ?= tt

.PHONY: all venv rtl ctle-code-table test lane blocks-plots lane-deck lane17 lane-short ctle-large-signal eye-plot bench flow check release clean detector-decision crossed

all: check

# Project venv
$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/stamp

# Lint and synthesis of the logic, failing on a warning that is not waived in place, an error or a latch
rtl:
	@mkdir -p build/rtl
	@echo "rtl: linting rtl/*.sv, log in build/rtl/lint.log"
	verilator --lint-only -Wall --top-module rx_logic rtl/*.sv > build/rtl/lint.log 2>&1 || \
		{ grep -E '^%' build/rtl/lint.log; echo "rtl: lint failed"; exit 1; }
	@if grep -E '^%(Warning|Error)' build/rtl/lint.log; then echo "rtl: lint warning"; exit 1; fi
	@echo "rtl: lint clean"
	@echo "rtl: synthesising rtl/*.sv, log in build/rtl/synth.log"
	yosys -q -l build/rtl/synth.log -p "read_slang rtl/*.sv --top rx_logic; synth -top rx_logic; check -assert; stat" > /dev/null
	@if grep -E '\$$_DLATCH|\$$dlatch|^[[:space:]]*Latch inferred' build/rtl/synth.log; then \
		echo "rtl: latch inferred"; exit 1; fi
	@echo "rtl: synthesis clean, no latch"

# Table of the CTLE's thermometer lines at each code, written from an Icarus run of rx_adapt
ctle-code-table: venv
	$(PY) scripts/ctle_code_table.py

# Measurement and model tests
test: venv rtl
	$(PY) -m pytest tests -q

# Lane at one corner and wire 1, its figures and its eye plot
# The bench runs at 25 C and at the -40 C of the cold rows, and both runs print their figures. signoff sim also
# judges the rows set for another corner or for wire 2 at this corner and wire 1, so its row lines stay in the log,
# and the run is judged as lane_summary judges it. LANE_RUN_FIGURES is recursive because LANE_FIGURES is set below.
LANE_OUT := build/lane
LANE_NOTE := the rows set for another corner or for wire 2 were judged here at $(CORNER) and wire 1
LANE_RUN_FIGURES = $(LANE_FIGURES)|energy_pj_per_bit|model_ctle_eye_mv|model_ctle_eye_ui|model_height_error_pct|model_width_error_pct|headroom_mv|bench_cpu_s
lane: venv
	@echo "lane: bench lane at $(CORNER) and wire 1, into $(LANE_OUT), signoff's output in $(LANE_OUT).log while it runs"
	@rm -rf $(LANE_OUT); mkdir -p $(dir $(LANE_OUT)); \
	signoff sim $(CONFIG) lane --corner $(CORNER) --at wire=1 --out $(LANE_OUT) > $(LANE_OUT).log 2>&1; \
	$(call lane_summary,lane,$(LANE_OUT),$(LANE_RUN_FIGURES),$(LANE_NOTE))
	@$(PY) scripts/plot_lane_eye.py $(LANE_OUT)/spec/lane/$(CORNER)_wire_1.0 doc/plots/lane_eye_$(CORNER).png

# Bench blocks at one corner, then the training trace and the bathtub from its trainings on the model
BLOCKS_RUN := build/blocks_plots
blocks-plots: venv
	-signoff sim $(CONFIG) blocks --corner $(CORNER) --at wire=1 --out $(BLOCKS_RUN)
	$(PY) scripts/plot_training.py $(BLOCKS_RUN)/spec/blocks/$(CORNER)_wire_1.0 doc/plots/training_$(CORNER).png \
		"bench blocks at $(CORNER), model"
	$(PY) scripts/plot_bathtub.py $(BLOCKS_RUN)/spec/blocks/$(CORNER)_wire_1.0/params.npz \
		$(BLOCKS_RUN)/spec/blocks/$(CORNER)_wire_1.0/phase_histograms.json doc/plots/bathtub_$(CORNER).png \
		"bench blocks at $(CORNER), model"

# Model eye at the CTLE output against code for the three cables at tt, ss and ff, from bench blocks at each corner
EYE_RUN := build/eye_plot
eye-plot: venv
	for corner in tt ss ff; do \
		signoff sim $(CONFIG) blocks --corner $$corner --at wire=1 --out $(EYE_RUN)/$$corner > $(EYE_RUN)_$$corner.log 2>&1; \
		test -f $(EYE_RUN)/$$corner/spec/blocks/$${corner}_wire_1.0/eye_against_code.json || \
			{ echo "eye-plot: bench blocks at $$corner left no eye_against_code.json"; exit 1; }; \
	done
	$(PY) scripts/plot_eye_against_code.py doc/plots/eye_against_code.png "bench blocks, model" \
		$(EYE_RUN)/tt/spec/blocks/tt_wire_1.0 $(EYE_RUN)/ss/spec/blocks/ss_wire_1.0 $(EYE_RUN)/ff/spec/blocks/ff_wire_1.0

# Summary of a lane run: $(1) the target, $(2) its run folder, $(3) the figures printed, $(4) a note on the rows.
# signoff sim exits 1 whenever a row is not measured or not met, so the lane counts as run when every run folder
# holds an error count and the sim ended with status 0 or 1. signoff empties its run folder as it starts, so its
# log is written beside the folder and moved in afterwards.
lane_summary = status=$$?; mkdir -p $(2); mv $(2).log $(2)/signoff_sim.log; \
	logs=$$(ls $(2)/spec/lane/*/command.log 2>/dev/null); \
	test -n "$$logs" || { echo "$(1): no run left a command.log"; tail -n 5 $(2)/signoff_sim.log; exit 1; }; \
	for command in $$logs; do \
		echo "$(1): $$command"; \
		grep -q -E '^prbs_errors = ' $$command || \
			{ echo "$(1): the lane did not run, its last lines:"; tail -n 5 $$command; exit 1; }; \
		grep -h -E '^($(3)) = ' $$command; \
	done; \
	test $$status -le 1 || { echo "$(1): signoff sim ended with status $$status"; tail -n 5 $(2)/signoff_sim.log; exit 1; }; \
	echo "$(1): $(4), and signoff's verdict on every row is in $(2)/signoff_sim.log"

# The lane deck alone at given codes, without block runs or training: make lane-deck CORNER=tt CODES="31 0 109"
# gives the CTLE, swing and interpolator data codes, CABLE=17 the longer cable and CABLE=short the short assembly.
# The deck, its two includes and its waveforms stay in the run folder, where ngspice can run the deck again by hand.
# The lane's model, boost and headroom rows print no figure in this mode, so the target prints the deck's figures
# rather than stopping on the sim's status.
CABLE ?= 14
TEMP ?= 25
LANE_DECK_RUN := build/lane_deck
LANE_DECK_NOTE := the model, boost and headroom rows need the block runs and the training, so they have no figure here
LANE_FIGURES := lane_cable_db|ctle_code|swing_code|pi_code|prbs_errors|prbs_bits|ctle_eye_mv|ctle_eye_ui|sampler_early_ps|sampler_late_ps|lane_deck_cpu_s
lane-deck: venv
	@test -n "$(CODES)" || { echo 'lane-deck: give the codes, as in CODES="31 0 109"'; exit 1; }
	@echo "lane-deck: bench lane at $(CORNER), $(TEMP) C, codes $(CODES), cable $(CABLE), into $(LANE_DECK_RUN)"
	@rm -rf $(LANE_DECK_RUN); mkdir -p $(dir $(LANE_DECK_RUN)); \
	LANE_CODES="$(CODES)" LANE_CABLE=$(CABLE) signoff sim $(CONFIG) lane --corner $(CORNER) --at wire=1 \
		--at temp=$(TEMP) --out $(LANE_DECK_RUN) > $(LANE_DECK_RUN).log 2>&1; \
	$(call lane_summary,lane-deck,$(LANE_DECK_RUN),$(LANE_FIGURES),$(LANE_DECK_NOTE))

# Transistor lane through the 17 dB cable at tt and 25 C, at the codes that the logic found on the model from
# the 17 dB preset. The lane's rows are set for the 14 dB cable, so the target prints the lane's figures rather
# than stopping on the sim's status.
LANE17_RUN := build/lane17
LANE17_NOTE := the lane's rows are set for the 14 dB cable and are not judged here
lane17: venv
	@echo "lane17: bench lane at tt, 25 C, 17 dB cable, into $(LANE17_RUN)"
	@rm -rf $(LANE17_RUN); mkdir -p $(dir $(LANE17_RUN)); \
	LANE_CABLE=17 signoff sim $(CONFIG) lane --corner tt --at wire=1 --at temp=25 --out $(LANE17_RUN) \
		> $(LANE17_RUN).log 2>&1; \
	$(call lane_summary,lane17,$(LANE17_RUN),$(LANE_FIGURES),$(LANE17_NOTE))

# Transistor lane through the short assembly at tt and 25 C, at the codes and phase that the logic found on the
# model from code 0 there, with the model's CTLE-output eye against the transistors'. The lane's rows are set for
# the 14 dB cable, so the target prints the lane's figures rather than stopping on the sim's status.
LANE_SHORT_RUN := build/lane_short
LANE_SHORT_NOTE := the lane's rows are set for the 14 dB cable and are not judged here
LANE_SHORT_FIGURES := $(LANE_FIGURES)|lane_cable_length_m|model_ctle_eye_mv|model_ctle_eye_ui|model_height_error_pct|model_width_error_pct|flight_ns
lane-short: venv
	@echo "lane-short: bench lane at tt, 25 C, short assembly, into $(LANE_SHORT_RUN)"
	@rm -rf $(LANE_SHORT_RUN); mkdir -p $(dir $(LANE_SHORT_RUN)); \
	LANE_CABLE=short signoff sim $(CONFIG) lane --corner tt --at wire=1 --at temp=25 --out $(LANE_SHORT_RUN) \
		> $(LANE_SHORT_RUN).log 2>&1; \
	$(call lane_summary,lane-short,$(LANE_SHORT_RUN),$(LANE_SHORT_FIGURES),$(LANE_SHORT_NOTE))

# The CTLE's large-signal drop at every code through the 14 dB cable and the short assembly, at ss and 105 C and
# then at ss and -40 C, outside CI. LARGE_SIGNAL_CODES="0 31" runs some codes only. The two runs go one after the
# other, because each runs its two launches side by side. The lane's rows print no figure in this mode, so the sim
# ends with status 1 and each run is judged by the worst drop of both cables in its command.log.
LARGE_SIGNAL_CODES ?= all
LARGE_SIGNAL_RUN := build/ctle_large_signal
LARGE_SIGNAL_TEMPS := 105 -40
LARGE_SIGNAL_CABLES := coax14: coax_short:short_
ctle-large-signal: venv
	@rm -rf $(LARGE_SIGNAL_RUN); mkdir -p $(LARGE_SIGNAL_RUN); \
	for temp in $(LARGE_SIGNAL_TEMPS); do \
		run=$(LARGE_SIGNAL_RUN)/ss_$$temp; \
		echo "ctle-large-signal: bench lane at ss and $$temp C, codes $(LARGE_SIGNAL_CODES), into $$run"; \
		LANE_LARGE_SIGNAL="$(LARGE_SIGNAL_CODES)" signoff sim $(CONFIG) lane --corner ss --at wire=1 \
			--at temp=$$temp --out $$run > $$run.log 2>&1; \
		status=$$?; mkdir -p $$run; mv $$run.log $$run/signoff_sim.log; \
		command=$$(ls $$run/spec/lane/*/command.log 2>/dev/null); \
		test -n "$$command" || \
			{ echo "ctle-large-signal: the run at $$temp C left no command.log"; tail -n 5 $$run/signoff_sim.log; exit 1; }; \
		for pair in $(LARGE_SIGNAL_CABLES); do \
			cable=$${pair%%:*}; prefix=$${pair#*:}; \
			drop=$$(sed -n "s/^$${prefix}ls_boost_drop_worst_db = //p" $$command); \
			code=$$(sed -n "s/^$${prefix}ls_boost_drop_worst_code = //p" $$command); \
			test -n "$$drop" -a -n "$$code" || \
				{ echo "ctle-large-signal: no worst drop through $$cable at $$temp C, the run's last lines:"; \
				tail -n 5 $$command; exit 1; }; \
			echo "ctle-large-signal: ss, $$temp C, $$cable: worst drop $$drop dB at code $$code"; \
		done; \
		table=$$(dirname $$command)/ls_boost_drop_codes.txt; \
		test -s $$table || { echo "ctle-large-signal: the run at $$temp C wrote no $$table"; exit 1; }; \
		echo "ctle-large-signal: ss, $$temp C: every code in $$table, $$(grep -h '^bench_cpu_s = ' $$command)"; \
		test $$status -le 1 || \
			{ echo "ctle-large-signal: signoff sim ended with status $$status"; tail -n 5 $$run/signoff_sim.log; exit 1; }; \
	done

# One bench at one corner: make bench BENCH=channel CORNER=tt
bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Logic through the kit's stock OpenROAD flow, then a drawing of the routed logic
# The drawing needs a Python with the klayout module, named by PYTHON_EXE.
FLOW_OUT := build/signoff/flow
FLOW_RUN := $(FLOW_OUT)/spec/flow/tt
flow: venv
	signoff sim $(CONFIG) flow --out $(FLOW_OUT)
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} scripts/plot_routed_logic.py \
		$(FLOW_RUN) doc/plots/routed_logic.png

# Tests, then the whole sign-off, then what stays open
# signoff starts runs in the order of the specification's rows, which puts the layout flow last. Twice as many
# runs as cores keeps the cores busy. Every run of a group at once on two cores (64 jobs) made each ngspice deck
# take twice its CPU time (CI run of commit 29b7cf6, stopped after 81 minutes), so the job count follows the cores.
JOBS ?= $(shell echo $$(( 2 * $$(nproc) )))
check: rtl test
	signoff run -j $(JOBS) $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

# The release check: the same runs with the release bars, at which nothing may stand open
release: rtl test
	signoff run -j $(JOBS) $(CONFIG) --release

clean:
	rm -rf build

# Full two-phase detector decision at tt, ss and ff, recorded in doc/detector_decision.txt
detector-decision: venv
	$(PY) benches/detector_decision.py tt ss ff

# Crossed corners, outside CI: each block's shortest bench where the specification's ranges cross.
# Each crossing keeps its log in build/crossed/ and lists the rows it printed; signoff sim exits
# non-zero on any missed row, so its status is printed rather than stopping the other crossings.
# make -j4 crossed runs the four crossings side by side.
# signoff refuses rscale or cscale on a deck whose own text never names them, although the cells
# do, so the passive crossings leave out the rx_input, ctle and dividers decks.
CROSSED_BENCHES := rx_input ctle dividers miller_cap_op sampler interpolator blocks
PASSIVE_BENCHES := miller_cap_op sampler interpolator blocks
CROSSINGS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives
crossed_ss_cold := --corner ss --at temp=-40
crossed_ff_hot_low := --corner ff --at temp=105 --at vdd=0.665
crossed_ss_fast_passives := --corner ss --at rscale=0.8 --at cscale=0.8
crossed_ff_slow_passives := --corner ff --at rscale=1.2 --at cscale=1.2
benches_ss_cold := $(CROSSED_BENCHES)
benches_ff_hot_low := $(CROSSED_BENCHES)
benches_ss_fast_passives := $(PASSIVE_BENCHES)
benches_ff_slow_passives := $(PASSIVE_BENCHES)
crossed: $(addprefix crossed-,$(CROSSINGS))
crossed-%: venv
	@mkdir -p build/crossed
	@echo "crossed: $*, $(crossed_$*)"
	@signoff sim -j 2 $(CONFIG) $(benches_$*) $(crossed_$*) --out build/crossed/$* \
		> build/crossed/$*.log 2>&1; echo "crossed: $*: signoff sim exit $$?" | tee -a build/crossed/$*.log
	@grep -E '^row |rror' build/crossed/$*.log | sed "s/^/$*: /"
