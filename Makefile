# pirwave: benches at a chosen corner, tests, and the whole CI run.
CORNER ?= tt
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: layout layout-png pair test lane model logic skew dll dll_start dll-offsets deskew sa_clocks ncal rx_sa channel rx stage logical-effort deck crossed lint flow stretch stretch-corners lane-crossed lane-ripple code-scan noise budget trace signoff ci clean

test:
	$(PYTHON) -m pytest -q tests

# command benches, e.g. make skew CORNER=slow
lane skew dll deskew sa_clocks ncal rx_sa channel rx:
	PIRWAVE_CORNER=$(CORNER) $(PYTHON) benches/$@.py

# the drawn repeater pair: GDS under build/layout (never committed), and the committed picture of it
layout:
	$(PYTHON) layout/rep_pair.py

layout-png:
	$(PYTHON) layout/rep_pair.py --png doc/plots/rep_pair_layout.png

# the pair's own sign-off: DRC, LVS, extraction and its skew row on four extracted pairs
pair: layout
	signoff run signoff/rep_pair.toml --out build/signoff/rep_pair

# characterisation, link model and the training logic on it, without the transistor lane
model:
	PIRWAVE_CORNER=$(CORNER) $(PYTHON) benches/lane.py --model-only

# cocotb cases of the training logic on the model's typical tables (no corner)
logic:
	$(PYTHON) benches/logic.py

# the lane at 2.0 Gb/s with a 125 MHz word clock, trained on the model at that rate (typical only)
stretch:
	PIRWAVE_CORNER=tt $(PYTHON) benches/lane.py --rate 2.0

# the transistor lane at typical with the link budget's seeded ripple on every supply
lane-ripple:
	PIRWAVE_CORNER=tt $(PYTHON) benches/lane.py --ripple --folder build/lane_ripple

# every trim of phase 0 and across into phase 1 on the whole transistor lane, its code stepped as the
# sweep steps it, beside the model: eight decks side by side (DECKS), 14,915 CPU-s at slow and 18,067 at
# tt, and 22,107 at fast on six
DECKS ?= 8
code-scan:
	PIRWAVE_CORNER=$(CORNER) $(PYTHON) benches/code_scan.py --folder build/runs/code_scan/$(CORNER) --decks $(DECKS)

# random jitter: .noise of the repeater chain and the SA clock path, e.g. make noise CORNER=slow
noise:
	PIRWAVE_CORNER=$(CORNER) $(PYTHON) benches/noise.py

# link budget at every corner: model tables, bathtub, error-rate estimate and the plots in doc/plots
budget:
	$(PYTHON) benches/budget.py

# the training trace alone, from the logic's own run on the typical tables of tests/cases
trace:
	$(PYTHON) benches/budget.py --trace-only --tables tests/cases/model_tables_tt.json

# both logic tops through the kit's stock OpenROAD flow at slow and fast
flow:
	$(PYTHON) flow/run.py

stage:
	PIRWAVE_CORNER=$(CORNER) $(PYTHON) benches/stage_char.py

dll_start:
	PIRWAVE_CORNER=$(CORNER) $(PYTHON) benches/dll_start.py

# lock from start for every detector state at release offsets 0, 0.3, 0.6 and 0.9 of a period
dll-offsets:
	PIRWAVE_CORNER=$(CORNER) $(PYTHON) benches/dll_start.py --sweep

logical-effort:
	PIRWAVE_CORNER=$(CORNER) $(PYTHON) benches/logical_effort.py

# a plain deck, e.g. make deck DECK=benches/dlatch.sp CORNER=fast
deck:
	scripts/sim $(CORNER) $(DECK)

# leaf-block benches at the crossed corners, by hand only, e.g. make crossed CROSSED=slow_cold
# The DLL, trim, deskew and lane benches are not part of it.
CROSSED ?= slow_cold fast_hot_low slow_bcs fast_wcs
CROSSED_DIR ?= build/crossed
crossed:
	@status=0; for corner in $(CROSSED); do \
	  dir=$(CROSSED_DIR)/$$corner; mkdir -p $$dir; \
	  echo "== $$corner channel"; PIRWAVE_CORNER=$$corner $(PYTHON) benches/channel.py --folder $$dir/channel || status=1; \
	  for deck in bump_esd tx dlatch clkdiv2; do \
	    echo "== $$corner $$deck"; scripts/sim $$corner benches/$$deck.sp $$dir/$$deck || status=1; \
	  done; \
	  echo "== $$corner skew"; PIRWAVE_CORNER=$$corner $(PYTHON) benches/skew.py || status=1; \
	  echo "== $$corner rx_sa"; PIRWAVE_CORNER=$$corner $(PYTHON) benches/rx_sa.py --folder $$dir/rx_sa || status=1; \
	  echo "== $$corner clkbuf_duty"; PIRWAVE_CORNER=$$corner $(PYTHON) benches/clkbuf_duty.py || status=1; \
	done; exit $$status

# the whole lane bench once at each crossed corner, side by side, a log each under LANE_RUNS
LANE_RUNS ?= build/runs/lane_crossed
lane-crossed:
	@mkdir -p $(LANE_RUNS); status=0; pids=""; \
	for corner in $(CROSSED); do \
	  echo "lane at $$corner: $(LANE_RUNS)/$$corner.log"; \
	  PIRWAVE_CORNER=$$corner $(PYTHON) benches/lane.py --folder $(LANE_RUNS)/$$corner > $(LANE_RUNS)/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CROSSED); do echo "== $$corner"; cat $(LANE_RUNS)/$$corner.log; done; exit $$status

# the lane at 2.0 Gb/s at slow and fast, side by side (lane_stretch runs at tt in CI)
STRETCH_CORNERS ?= slow fast
STRETCH_RUNS ?= build/runs/stretch
stretch-corners:
	@mkdir -p $(STRETCH_RUNS); status=0; pids=""; \
	for corner in $(STRETCH_CORNERS); do \
	  echo "lane at 2.0 Gb/s at $$corner: $(STRETCH_RUNS)/$$corner.log"; \
	  PIRWAVE_CORNER=$$corner $(PYTHON) benches/lane.py --rate 2.0 --folder $(STRETCH_RUNS)/$$corner > $(STRETCH_RUNS)/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(STRETCH_CORNERS); do echo "== $$corner"; cat $(STRETCH_RUNS)/$$corner.log; done; exit $$status

# training logic: Icarus compiles both tops, Yosys reads each with no error, latch or loop
lint:
	mkdir -p build/lint
	iverilog -g2012 -o build/lint/rtl.vvp rtl/*.sv
	for top in d2d_tx d2d_rx; do \
	  yosys -q -l build/lint/$$top.log -p "read_slang rtl/*.sv; hierarchy -check -top $$top; proc; opt_clean; check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$sr" || exit 1; \
	done

signoff: layout
	signoff run signoff/pirwave.toml

ci:
	bash .ci/run

clean:
	rm -rf build
