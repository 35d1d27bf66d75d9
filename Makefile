PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

BENCHES := chain_cg chain_low cmrr s11 nf stability startup stress lo power gain_ready
CROSSINGS := ss_cold_low,ff_hot_low_supply,sf,fs
PLOT_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_hot_low,ff_cold_high
PLOT_JOBS ?= 1
RECORD_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_hot_low,ff_cold_high

.PHONY: setup chain balun generated layout test signoff pending check crossings plots two-tone two-tone-low-gain if-sweep image-tone lo-imbalance irr-mismatch gain-switch geometric-q ctrl-bench ctrl-flow ctrl-diagram ctrl-leakage clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# MAIN JOB
chain: setup layout
	signoff sim signoff/venmix.toml chain_cg --corner tt --samples 0

# GENERATED NETLISTS
balun: setup
	python -m balun.design

generated: setup
	python -m balun.design --check

# LAYOUT
# The drawn blocks, never committed
layout:
	$(LAYOUT_PYTHON) layout/venmix_mixer_core.py build/gds/venmix_mixer_core.gds
	$(LAYOUT_PYTHON) layout/venmix_lopoly.py build/gds/venmix_lopoly.gds
	$(LAYOUT_PYTHON) layout/venmix_lobuf.py build/gds/venmix_lobuf.gds

# TESTS AND SIGN-OFF
test: setup
	python -m pytest -q tests

signoff: setup layout
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

check: generated test signoff

# CROSSINGS OUTSIDE CI
# One call for every bench and crossing, so that the run folder keeps them all. Mismatch
# samples are left out, since CI runs them at tt.
crossings: setup layout
	@mkdir -p build
	@status=0; \
	signoff sim crossings/venmix.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 -j $(PLOT_JOBS) \
		--out build/signoff/records-crossings > build/crossings.log 2>&1 || status=1; \
	cat build/crossings.log; exit $$status

# DATASHEET PLOTS
# Each bench runs at every corner in one call, because a call empties its run folder.
plots: setup layout
	signoff sim signoff/venmix.toml s11 --corner $(PLOT_CORNERS) -j $(PLOT_JOBS)
	signoff sim signoff/venmix.toml nf --corner $(PLOT_CORNERS) -j $(PLOT_JOBS)
	signoff sim signoff/venmix.toml cmrr --corner $(PLOT_CORNERS) --samples 0 -j $(PLOT_JOBS)
	signoff sim signoff/venmix.toml chain_noise --corner $(PLOT_CORNERS) -j $(PLOT_JOBS)
	python -m doc.plots --corners $(PLOT_CORNERS)

# MODEL RECORDS OUTSIDE CI
# Each writes doc/records/ from records/venmix.toml, and the corners of the IF sweep run one at a time.
two-tone: setup layout
	signoff sim records/venmix.toml two_tone --corner tt -j 1 --out build/signoff/records-two-tone

two-tone-low-gain: setup layout
	signoff sim records/venmix.toml two_tone_low_gain --corner tt -j 1 --out build/signoff/records-two-tone-low-gain

if-sweep: setup layout
	@status=0; \
	signoff sim records/venmix.toml if_sweep --corner $(RECORD_CORNERS) -j 1 --out build/signoff/records-if-sweep || status=1; \
	python -m measure.model_records if-merge --corners $(RECORD_CORNERS) || status=1; \
	exit $$status

# QUADRATURE RECORDS OUTSIDE CI
# The image tone applied directly, and the LO pins driven 1 dB and 5 degrees apart.
image-tone: setup layout
	signoff sim records/venmix.toml image_tone --corner tt -j 1 --out build/signoff/records-image-tone

lo-imbalance: setup layout
	signoff sim records/venmix.toml lo chain_cg --corner tt --at lo_gain_db=1 --at lo_phase_deg=5 -j 2 --out build/signoff/records-lo-imbalance

# IMAGE REJECTION UNDER MISMATCH OUTSIDE CI
# Thirty samples on seeds apart from CI's ten. The record is written even when a sample
# misses the row, and the target then exits non-zero.
irr-mismatch: setup layout
	@status=0; \
	signoff sim signoff/venmix.toml chain_cg --corner tt --samples 30 --seed 3 -j 1 --out build/signoff/records-irr-mismatch || status=1; \
	python -m measure.irr_mismatch build/signoff/records-irr-mismatch --samples 30 --seed 3 --commit $$(git rev-parse --short HEAD) || status=1; \
	exit $$status

# GAIN SELECT SETTLING OUTSIDE CI
gain-switch: setup
	signoff sim records/venmix.toml gain_switch --corner $(RECORD_CORNERS) -j $(PLOT_JOBS) --out build/signoff/records-gain-switch

# GEOMETRIC-Q RECORD OUTSIDE CI
# A copy of the tracked tree with every coil and balun winding rewritten at its geometry's own
# loss, run beside the tree as committed. The MIMs and the equaliser stay as sized at Q 8.
# signoff sim exits non-zero when a row misses at a corner where it does not bind (supply_power
# at ss_hot_low), so the two runs' status is left to measure.geometric_q, which fails on any
# figure that a run did not give.
GEOMETRIC := build/geometric-q
geometric-q: setup layout
	rm -rf $(GEOMETRIC) && mkdir -p $(GEOMETRIC)/tree/build
	git ls-files -z | tar --null -T - -cf - | tar -xf - -C $(GEOMETRIC)/tree
	cp -r build/gds $(GEOMETRIC)/tree/build/
	python -m balun.design --geometric-q --root $(GEOMETRIC)/tree
	-signoff sim signoff/venmix.toml chain_cg nf cmrr --corner $(RECORD_CORNERS) --samples 0 -j $(PLOT_JOBS) \
		--out build/signoff/records-q8
	-cd $(GEOMETRIC)/tree && signoff sim signoff/venmix.toml chain_cg nf cmrr --corner $(RECORD_CORNERS) --samples 0 \
		-j $(PLOT_JOBS) --out $(CURDIR)/build/signoff/records-geometric-q
	python -m measure.geometric_q build/signoff/records-q8 build/signoff/records-geometric-q \
		--corners $(RECORD_CORNERS) --commit $$(git rev-parse --short HEAD)

# CONTROL LOGIC
# The flow writes only under its run folder, through WORK_HOME.
ctrl-bench: setup
	signoff sim signoff/venmix.toml ctrl --out build/signoff/ctrl-bench

ctrl-flow: setup
	signoff sim signoff/venmix.toml ctrl_flow --out build/signoff/ctrl-flow

ctrl-diagram: setup
	python -m measure.ctrl_bench --out build/ctrl/diagram --vcd build/ctrl/diagram/venmix_ctrl.vcd
	python -m doc.ctrl_timing build/ctrl/diagram/venmix_ctrl.vcd doc/plots/ctrl_timing.png

ctrl-leakage: setup
	python -m measure.ctrl_leakage

clean:
	rm -rf build $(VENV)
