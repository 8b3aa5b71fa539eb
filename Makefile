# Builds, tests and long sweeps of the three-segment modulator driver
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all system setup test build channel lane bench signoff plots clean crossed layout flow

all: build test

# Debian packages, installed only where the command is missing
SYSTEM_TOOLS = ngspice:ngspice iverilog:iverilog

system:
	@for pair in $(SYSTEM_TOOLS); do \
	  tool=$${pair%%:*}; package=$${pair#*:}; \
	  command -v $$tool >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then apt-get update && apt-get install -y $$missing; fi

setup: system
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# Every generated source is made again from its generator and must equal the
# committed copy, value by value within the fit's rounding.
build:
	mkdir -p build
	$(PYTHON) -m model.channel --write build/channel.sp --compare benches/channel.sp

# channel netlist, generated from the scikit-rf model
channel:
	$(PYTHON) -m model.channel --write benches/channel.sp

# interpolator layout, and the current-mode interpolator's drawing beside it,
# which no configuration in signoff/ reads (make pi-cm-drawn checks it)
layout: pi-cm-gds
	mkdir -p build/gds
	$${PYTHON_EXE:-python3} layout/pi.py build/gds/pi.gds

# the logic through the kit's stock OpenROAD flow, timed at its slow and fast
# corners, in build/flow
flow:
	bash flow/run.sh build/flow

# one bench at one corner, e.g. make bench BENCH=pi CORNER=ss
bench:
	$(SIGNOFF) sim signoff/lane.toml $(BENCH) --corner $(CORNER)

lane: setup
	$(SIGNOFF) sim signoff/lane.toml lane --corner $(CORNER)

# as many benches at a time as the cores and the memory allow (see .ci/run)
signoff:
	$(SIGNOFF) run -j $$(scripts/signoff_jobs.sh) signoff/lane.toml
	$(SIGNOFF) run -j $$(scripts/signoff_jobs.sh) signoff/pi.toml

# eyes of each corner, the training trace, the bathtub and the PAM4 eye, from the runs of a whole sign-off
# (make signoff or .ci/run)
LANE_RUNS ?= build/signoff/lane/spec/lane
MODEL_RUNS ?= build/signoff/lane/spec/model
PAM4_RUNS ?= $(LANE_RUNS)

plots:
	$(PYTHON) scripts/plot_channel.py
	for corner in tt ss ff; do \
		$(PYTHON) scripts/plot_eyes.py $(LANE_RUNS)/$$corner doc/plots/eyes_$$corner.png || exit 1; \
	done
	$(PYTHON) scripts/plot_training.py $(MODEL_RUNS)/tt doc/plots/training_tt.png
	$(PYTHON) scripts/plot_bathtub.py $(MODEL_RUNS)/tt doc/plots/bathtub_tt.png
	$(PYTHON) scripts/plot_pam4_eye.py $(PAM4_RUNS)/tt doc/plots/eyes_pam4_tt.png

# short benches at the crossed corners, each in its own folder under build/crossed
crossed:
	$(PYTHON) -m pytest -q tests/test_crossed_table.py
	mkdir -p build/crossed
	for corner in ss_cold ff_hot_low_vdd ss_rc_low ff_rc_high; do \
		rm -f build/crossed/$$corner.rc; \
		OMP_NUM_THREADS=1 $(SIGNOFF) sim sweeps/crossed.toml ser10 retime pi driver rl model --corner $$corner \
			--samples 0 -j 2 --out build/crossed/$$corner > build/crossed/$$corner.log 2>&1; \
		echo $$? > build/crossed/$$corner.rc; \
	done
	$(PYTHON) scripts/crossed_table.py sweeps/crossed.toml build/crossed doc/crossed_corners.md

clean:
	rm -rf build

# missed edges against the moment the code changes, at ss on the schematic, two
# runs at a time, each in its own folder under build/pi_phases
PI_PHASES ?= 0 50 100 150 200 250 300 350 400 450 500 550 600 650 700 750
.PHONY: pi-phases
pi-phases:
	mkdir -p build/pi_phases
	printf '%s\n' $(PI_PHASES) | xargs -P 2 -I '{}' sh -c \
		'OMP_NUM_THREADS=1 $(SIGNOFF) sim signoff/lane.toml pi --corner ss --schematic --samples 0 -j 1 \
			--at change={}p --out build/pi_phases/change_{} > build/pi_phases/change_{}.log 2>&1 || true'
	@for change in $(PI_PHASES); do \
		missed=$$(sed -n 's/^missed_edges = //p' build/pi_phases/change_$$change/spec/pi/*/post.log 2>/dev/null); \
		echo "change = $${change}p missed_edges = $${missed:-none}"; \
	done | tee build/pi_phases/missed_edges.txt

# the interpolator on its clock input beside one on 50 ohm sources, codes 0 to 8,
# with its selects, ramps and mix node written out
PI_DRIVE_CORNER ?= ss
.PHONY: pi-drive
pi-drive:
	mkdir -p build/pi_drive
	OMP_NUM_THREADS=1 $(SIGNOFF) sim sweeps/pi_drive.toml pi_drive --corner $(PI_DRIVE_CORNER) --samples 0 \
		--out build/pi_drive/$(PI_DRIVE_CORNER) > build/pi_drive/$(PI_DRIVE_CORNER).log 2>&1; \
		status=$$?; cat build/pi_drive/$(PI_DRIVE_CORNER)/spec/pi_drive/*/post.log; exit $$status

# the lane with one segment's code stepped across a quadrant boundary and back
# under PRBS7, outside CI
LANE_STEP_CORNER ?= ss
.PHONY: lane-step
lane-step:
	mkdir -p build/lane_step
	OMP_NUM_THREADS=1 $(SIGNOFF) sim sweeps/lane_step.toml lane_step --corner $(LANE_STEP_CORNER) --samples 0 \
		--out build/lane_step/$(LANE_STEP_CORNER) > build/lane_step/$(LANE_STEP_CORNER).log 2>&1; \
		status=$$?; cat build/lane_step/$(LANE_STEP_CORNER).log; exit $$status

# the lane's main data deck at typical with segment 3 two codes late and two
# codes early, outside CI, in build/optical_offsets
OFFSET_JOBS ?= 1
OFFSET_RUNS = build/optical_offsets/tt/spec
.PHONY: optical-offsets optical-plot
optical-offsets:
	mkdir -p build/optical_offsets
	OMP_NUM_THREADS=1 $(SIGNOFF) sim sweeps/optical_offsets.toml lane_late lane_early --corner tt --samples 0 \
		-j $(OFFSET_JOBS) --out build/optical_offsets/tt > build/optical_offsets/tt.log 2>&1; \
		status=$$?; cat build/optical_offsets/tt.log; exit $$status

# optical eyes of the trained lane at typical and of the two offset runs
TRAINED_RUN ?= $(LANE_RUNS)/tt
OPTICAL_LABEL ?= runs: $(TRAINED_RUN) (lane at tt) and $(OFFSET_RUNS) (make optical-offsets), tree $(shell git rev-parse --short HEAD)
optical-plot:
	$(PYTHON) scripts/plot_optical_eyes.py $(TRAINED_RUN) $(OFFSET_RUNS)/lane_late/tt $(OFFSET_RUNS)/lane_early/tt \
		doc/plots/eyes_optical_tt.png --label "$(OPTICAL_LABEL)"

# the PAM4 lane deck at the corners that sign-off leaves out, outside CI
PAM4_CORNERS ?= ss,ff
.PHONY: pam4-corners
pam4-corners:
	mkdir -p build/pam4
	OMP_NUM_THREADS=1 $(SIGNOFF) sim sweeps/pam4_corners.toml pam4 --corner $(PAM4_CORNERS) --samples 0 -j 2 \
		--out build/pam4/runs > build/pam4/pam4.log 2>&1; \
		status=$$?; cat build/pam4/pam4.log; exit $$status

# the whole lane at 1.71 V and -40 C at ss, tt and ff, outside CI, each in its
# own folder under build/cold_lane; a lane bench holds up to 7 GB
COLD_CORNERS ?= ss_cold tt_cold ff_cold
COLD_JOBS ?= 2
COLD_FIGURES = bits errors launch_error_ui launch_model_ps odd_even_model_ps pad_skew_ps zero_dwell_ps \
	odd_even_skew_1_ps odd_even_skew_2_ps odd_even_skew_3_ps \
	model_odd_even_skew_1_ps model_odd_even_skew_2_ps model_odd_even_skew_3_ps swing_vppd power_mw
.PHONY: cold-lane
cold-lane:
	mkdir -p build/cold_lane
	printf '%s\n' $(COLD_CORNERS) | xargs -P $(COLD_JOBS) -I '{}' sh -c \
		'OMP_NUM_THREADS=1 $(SIGNOFF) sim sweeps/cold_lane.toml lane --corner {} --samples 0 -j 1 \
			--out build/cold_lane/{} > build/cold_lane/{}.log 2>&1; echo $$? > build/cold_lane/{}.rc'
	@for corner in $(COLD_CORNERS); do \
		echo "$$corner exit $$(cat build/cold_lane/$$corner.rc)"; \
		for figure in $(COLD_FIGURES); do \
			value=$$(sed -n "s/^$$figure = //p" build/cold_lane/$$corner/spec/lane/$$corner/command.log 2>/dev/null); \
			echo "  $$figure = $${value:-none}"; \
		done; \
	done | tee build/cold_lane/summary.txt

# the current-mode interpolator on the pi bench over the whole range, outside
# CI: each run is name:bench:corner:samples, one ngspice thread and one folder
# under build/pi_cm a run; the present cell's pi bench gives its supply shift
PI_CM_JOBS ?= 8
PI_CM_RUNS = ss_seeds:pi_cm:ss:5 tt:pi_cm:tt:0 ss:pi_cm:ss:0 ff:pi_cm:ff:0 ss_cold:pi_cm:ss_cold:0 \
	ss_cold_high:pi_cm:ss_cold_high:0 tt_cold:pi_cm:tt_cold:0 ff_cold:pi_cm:ff_cold:0 \
	ff_hot_low:pi_cm:ff_hot_low:0 ss_iref40:pi_cm:ss_iref40:0 ss_iref60:pi_cm:ss_iref60:0 \
	ff_iref40:pi_cm:ff_iref40:0 ff_iref60:pi_cm:ff_iref60:0 \
	tt_enable:pi_cm:tt_enable:0 tt_hold2:pi_cm_hold:tt_hold2:0 tt_hold3:pi_cm_hold:tt_hold3:0 \
	ss_hold2:pi_cm_hold:ss_hold2:0 ss_hold3:pi_cm_hold:ss_hold3:0 tt_vdd178:pi_cm:tt_vdd178:0 \
	tt_vdd182:pi_cm:tt_vdd182:0 present_vdd178:pi_present:tt_vdd178:0 present_vdd182:pi_present:tt_vdd182:0
.PHONY: pi-cm
pi-cm: layout
	rm -rf build/pi_cm
	mkdir -p build/pi_cm
	printf '%s\n' $(PI_CM_RUNS) | xargs -P $(PI_CM_JOBS) -I '{}' sh -c \
		'set -- $$(echo {} | tr : " "); \
		OMP_NUM_THREADS=1 $(SIGNOFF) sim sweeps/pi_cm.toml $$2 --corner $$3 --samples $$4 -j 1 \
			--out build/pi_cm/$$1 > build/pi_cm/$$1.log 2>&1; echo $$? > build/pi_cm/$$1.rc'
	$(PYTHON) scripts/pi_cm_table.py build/pi_cm doc/pi_cm_table.md

# the drawn current-mode interpolator, outside CI: its layout, then its DRC, LVS,
# extraction and planted slip, and the pi bench on its extracted netlist at tt,
# ss and ff and at 1.71 V and -40 C on each, in build/pi_cm_drawn
.PHONY: pi-cm-gds pi-cm-drawn
pi-cm-gds:
	mkdir -p build/gds
	$${PYTHON_EXE:-python3} layout/pi_cm.py build/gds/pi_cm.gds

PI_CM_DRAWN_JOBS ?= 6
pi-cm-drawn: pi-cm-gds
	rm -rf build/pi_cm_drawn
	mkdir -p build/pi_cm_drawn
	OMP_NUM_THREADS=1 $(SIGNOFF) run sweeps/pi_cm_drawn.toml --only drc,lvs,pex,faults -j 2 \
		--out build/pi_cm_drawn/layout > build/pi_cm_drawn/layout.log 2>&1; echo $$? > build/pi_cm_drawn/layout.rc
	OMP_NUM_THREADS=1 $(SIGNOFF) sim sweeps/pi_cm_drawn.toml pi_cm --corner tt,ss,ff,tt_cold,ss_cold,ff_cold \
		--samples 0 -j $(PI_CM_DRAWN_JOBS) --out build/pi_cm_drawn/runs > build/pi_cm_drawn/runs.log 2>&1; \
		echo $$? > build/pi_cm_drawn/runs.rc
	@tail -n 12 build/pi_cm_drawn/layout.log
	@{ echo "pi bench exit $$(cat build/pi_cm_drawn/runs.rc)"; \
		for log in build/pi_cm_drawn/runs/spec/pi_cm/*/post.log; do \
			echo "  $$log"; \
			grep -E '^(missed_edges|inl_deg|span[3478]_ps|dnl_ps|duty_pct|duty_range_pct) = ' $$log | sed 's/^/    /'; \
		done; } | tee build/pi_cm_drawn/summary.txt
