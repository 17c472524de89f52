PYTHON ?= python3
CONFIG := signoff/orcfirdriver.toml
OUTPUT_STAGE := sst_unit1 sst_unit2 sst_unit4 sst_unit8 sst_unit16 seg_select1 seg_select2 seg_select4 seg_select8 seg_select16
DRAWN := tap_main tap_side tap_post2 clk_buf

.PHONY: all build channels layout layout_plot test lane model codes signoff plots crossings bathtub compare flow clean \
        clk_buf_mismatch cmp_offset_mismatch tap_timing_mismatch presets counts counts_plot preset_reuse \
        eye_mismatch spread_bound

all: build

# BUILD
# The built files are real targets, so a test run after the build leaves them untouched while
# sign-off reads them.
CHANNELS := build/channel/long.spice build/channel/short.spice
TAPS := tap_main tap_side tap_post2
GDS := $(TAPS:%=build/gds/%.gds) build/gds/clk_buf.gds $(OUTPUT_STAGE:%=build/gds/%.gds)

build: $(CHANNELS) $(GDS)

# Drawn tap leaves and clk_buf, with the kit's PCells
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The kit's PCell library writes each preprocessed PCell module to one fixed name in the temporary
# folder and deletes it after loading, so two KLayout starts at once can lose each other's file.
# Every start here gets a temporary folder of its own, removed when it ends.
KLAYOUT = klayout_run() { dir=$$(mktemp -d) || return 1; \
	  TMPDIR=$$dir KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -n sg13g2 "$$@"; status=$$?; rm -rf "$$dir"; return $$status; }; \
	  klayout_run

layout:
	for cell in $(TAPS); do $(KLAYOUT) -rd cell=$$cell -r layout/tap.py || exit 1; done
	$(KLAYOUT) -r layout/clk_buf.py
	for cell in $(OUTPUT_STAGE); do \
	  $(KLAYOUT) -rd cell=$$cell -r layout/output_stage.py || exit 1; done

$(TAPS:%=build/gds/%.gds): build/gds/%.gds: layout/tap.py layout/draw.py
	$(KLAYOUT) -rd cell=$* -r layout/tap.py

build/gds/clk_buf.gds: layout/clk_buf.py layout/draw.py
	$(KLAYOUT) -r layout/clk_buf.py

$(OUTPUT_STAGE:%=build/gds/%.gds): build/gds/%.gds: layout/output_stage.py layout/draw.py
	$(KLAYOUT) -rd cell=$* -r layout/output_stage.py

layout_plot: layout
	for cell in $(DRAWN) $(OUTPUT_STAGE); do $(PYTHON) -m layout.plot_layout $$cell || exit 1; done

channels:
	$(PYTHON) -m channel.ladder

$(CHANNELS) &: channel/ladder.py channel/long.toml channel/short.toml model/channel.py
	$(PYTHON) -m channel.ladder

# TESTS
test: build
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# The lane at slow, where its eye rows and the model's agreement are judged, so every row of the
# bench gets a value at the one corner run.
lane: build
	signoff sim $(CONFIG) lane --corner slow

model: build
	signoff sim $(CONFIG) model --corner tt

# Register values of both modes, solved on transistor pulses at the typical corner with the drawn
# blocks as extracted
codes: build
	signoff extract $(CONFIG) $(DRAWN)
	SIGNOFF_CORNER=tt $(PYTHON) -m benches.make_codes build/extracted
	$(PYTHON) -m model.codes_rtl --codes-only
	@echo "make codes: run make presets when a stored set has changed; it writes the preset table's include"

# Reset values of tx_regs: the stored sets (rtl/tx_codes.svh, from model/codes.json) and the preset
# tables (rtl/tx_presets.svh, from model/presets.json)
.PHONY: rtl_codes
rtl_codes:
	$(PYTHON) -m model.codes_rtl

# Training presets of both modes from the four preset families (a tt tau2 sweep each), admitted on
# the model's window eye at tt, slow and fast with the drawn blocks as extracted, and the three-phase
# count model. A candidate also needs its tap timing at slow within 10 ps in the last make preset_reuse,
# which must be on this table's sources. PRESETS_ARGS=--reuse reads back the pad edges of the last run
# in build/presets, and --no-timing, for the first pass of a regeneration, leaves tap timing unjudged.
presets: build
	signoff extract $(CONFIG) $(DRAWN)
	/usr/bin/time -f "%U %S" -o build/presets.cpu $(PYTHON) -m benches.make_presets build/extracted $(PRESETS_ARGS)
	@tail -1 build/presets.cpu | awk '{ printf "make presets: %.0f CPU-s\n", $$1 + $$2 }'
	$(MAKE) rtl_codes

# Back-channel count table from the model bench at every corner. The model runs fail while the
# committed table has another number of presets, so signoff's verdict is ignored here. Each run
# writes its counts and preset figures before it reads the table, and make_counts fails if a corner
# left none. The two modes' tap runs go one after the other (five at a time).
COUNTS_OUT := build/counts
counts: build
	-MODEL_MODE_JOBS=1 /usr/bin/time -f "%U %S" -o build/counts.cpu signoff sim $(CONFIG) model --corner tt,slow,fast -j 1 --out $(COUNTS_OUT)
	$(PYTHON) -m benches.make_counts $(COUNTS_OUT)
	@tail -1 build/counts.cpu | awk '{ printf "make counts: %.0f CPU-s\n", $$1 + $$2 }'

# Every preset's own tap responses and tap timing at slow against preset 0's responses reused with its
# weights, one run folder a preset under build/preset_reuse. REUSE_JOBS simulations run at once, and
# REUSE_ARGS=--timing-only runs the tap timing alone.
REUSE_JOBS ?= 2
REUSE_ARGS ?=
preset_reuse: build
	signoff extract $(CONFIG) $(DRAWN)
	SIGNOFF_CORNER=slow /usr/bin/time -f "%U %S %e" -o build/preset_reuse.cpu $(PYTHON) -m benches.preset_reuse \
	  build/extracted --jobs $(REUSE_JOBS) $(REUSE_ARGS)
	@tail -1 build/preset_reuse.cpu | awk '{ printf "make preset_reuse: %.0f CPU-s, %.0f s wall\n", $$1 + $$2, $$3 }'

# Training trace, drawn from model/train_counts.json
counts_plot:
	$(PYTHON) -m model.plot_counts

signoff: build
	signoff run $(CONFIG)

# Comparator offset over fixed-seed mismatch samples, two runs at a time. The locked row takes 8
# samples, which bound sigma only loosely, so this run takes the 64 of its own configuration's row
# (CMP_CORNERS=tt,slow,fast for the corner ends as well).
CMP_CORNERS ?= tt
CMP_SPEC := build/runs/cmp_offset_mismatch/spec

cmp_offset_mismatch: build
	signoff sim benches/cmp_offset.toml cmp_offset --corner $(CMP_CORNERS) -j 2 --out build/runs/cmp_offset_mismatch
	$(PYTHON) -m benches.cmp_offset --summary $(CMP_SPEC)

# Short benches once at each crossing of the corners, one run at a time
crossings: build
	$(PYTHON) -m benches.crossings

# clk_buf crossing over 64 fixed-seed mismatch samples at tt, two runs at a time
CLK_BUF_RUNS := build/signoff/orcfirdriver.sim.clk_buf/spec/clk_buf
clk_buf_mismatch: build
	/usr/bin/time -f "%U %S" -o build/clk_buf_mismatch.cpu signoff sim $(CONFIG) clk_buf --corner tt --samples 64 -j 2
	$(PYTHON) -m benches.sample_spread $(CLK_BUF_RUNS) --samples 64 --cpu build/clk_buf_mismatch.cpu \
	  --figure crossing_rise_ps --figure crossing_fall_ps --figure crossing_ps

# Tap timing of the driver bench, both modes' stored sets, over 64 fixed-seed mismatch samples at
# tt. Each sample is a whole driver run of about 700 CPU-s whose steps run one to five
# simulations at once, so four runs at a time keep 8 cores busy (two left the load near 5).
# signoff's verdict is ignored, because a sample over a row is a result to record here, and the
# spread step fails on its own if a run is missing. It also writes the sigma of every tap edge
# that the model takes, which make eye_mismatch reads with MISMATCH_SIGMAS set to that file.
TIMING_JOBS ?= 4
TIMING_SAMPLES ?= 64
TIMING_RUNS := build/runs/tap_timing_mismatch
tap_timing_mismatch: build
	-/usr/bin/time -f "%U %S" -o build/tap_timing_mismatch.cpu signoff sim $(CONFIG) driver --corner tt --samples $(TIMING_SAMPLES) \
	  -j $(TIMING_JOBS) --out $(TIMING_RUNS)
	$(PYTHON) -m benches.sample_spread $(TIMING_RUNS)/spec/driver --samples $(TIMING_SAMPLES) --log command.log --limit 10 \
	  --cpu build/tap_timing_mismatch.cpu --figure tap_skew_ps --figure pulse_width_error_ps --figure main_extreme_slot_ps \
	  --edge-sigmas $(TIMING_RUNS)/edge_sigmas.json

# PLOT_RUN names a signoff run folder whose model bench edges the sweep and the bathtub take
# (tt and slow), in place of simulating their own.
PLOT_RUN ?=
plots: build
	$(PYTHON) -m model.plot_channel
	$(PYTHON) -m model.plot_sweep $(if $(PLOT_RUN),--run $(PLOT_RUN) --corner tt)

# Worst-case eye and error-rate estimate of the long channel at the slow corner
bathtub: build
	$(PYTHON) -m model.plot_bathtub --corner slow $(if $(PLOT_RUN),--run $(PLOT_RUN))

# T/2 against T-spaced codes at the slow corner, drawn from the tap edges of one model run, which
# is made first when its folder is missing. signoff exits 1 on the missed stretch rows, so its
# status is ignored and the plot step fails on its own if the run left no tap edges.
COMPARE_RUN ?= build/runs/model_slow
compare: build
	-test -d $(COMPARE_RUN)/spec/model/slow/model || signoff sim $(CONFIG) model --corner slow --out $(COMPARE_RUN)
	$(PYTHON) -m model.plot_compare $(COMPARE_RUN) --corner slow

# Stored and kept sets of both modes with every tap edge moved by fixed-seed Gaussian mismatch
# offsets, 64 draws, on the slow tap edges of one model run (made first when its folder is missing,
# as for compare). Without MISMATCH_SIGMAS the edge sigmas are the recorded ones.
MISMATCH_RUN ?= build/runs/model_slow
MISMATCH_SIGMAS ?=
eye_mismatch: build
	-test -d $(MISMATCH_RUN)/spec/model/slow/model || signoff sim $(CONFIG) model --corner slow --out $(MISMATCH_RUN)
	/usr/bin/time -f "%U %S" -o build/eye_mismatch.cpu $(PYTHON) -m model.eye_mismatch $(MISMATCH_RUN) --corner slow \
	  $(if $(MISMATCH_SIGMAS),--sigmas $(MISMATCH_SIGMAS))
	@tail -1 build/eye_mismatch.cpu | awk '{ printf "make eye_mismatch: %.0f CPU-s\n", $$1 + $$2 }'

# Least long-channel edge spread of the five T/2 taps over continuous weights, at each floor on the
# eye without crosstalk, by differential evolution on the slow tap edges of one model run
SPREAD_RUN ?= build/runs/model_slow
SPREAD_FLOORS ?= 60 100 110
spread_bound: build
	-test -d $(SPREAD_RUN)/spec/model/slow/model || signoff sim $(CONFIG) model --corner slow --out $(SPREAD_RUN)
	/usr/bin/time -f "%U %S" -o build/spread_bound.cpu $(PYTHON) -m model.spread_bound $(SPREAD_RUN) --corner slow \
	  $(foreach floor,$(SPREAD_FLOORS),--floor $(floor))
	@tail -1 build/spread_bound.cpu | awk '{ printf "make spread_bound: %.0f CPU-s\n", $$1 + $$2 }'

# The logic through the kit's OpenROAD flow, into build/flow
flow:
	flow/run_flow.sh build/flow

clean:
	rm -rf build
