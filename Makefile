PYTHON ?= python3
CONFIG := signoff/orcfirdriver.toml

.PHONY: all build channels test lane model codes signoff plots bathtub clean

all: build

# BUILD
build: channels

channels:
	$(PYTHON) -m channel.ladder

# TESTS
test: build
	$(PYTHON) -m pytest -q tests

# MAIN JOB
lane: build
	signoff sim $(CONFIG) lane --corner tt

model: build
	signoff sim $(CONFIG) model --corner tt

# Register values of both modes, solved on transistor pulses at the typical corner
codes: build
	SIGNOFF_CORNER=tt $(PYTHON) -m benches.make_codes

signoff: build
	signoff run $(CONFIG)

plots: build
	$(PYTHON) -m model.plot_channel
	$(PYTHON) -m model.plot_sweep

# Worst-case eye and error-rate estimate of the long channel at the slow corner
bathtub: build
	$(PYTHON) -m model.plot_bathtub --corner slow

clean:
	rm -rf build
