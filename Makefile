# Namtick: build, simulate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/namtick.toml

include mk/logic.mk
include mk/vco_clockgen.mk
include mk/layout.mk

.PHONY: all build sim test pytest signoff lock clean

all: build

build: cosim layout

# Whole circuit at tt: frequency, code and lock
sim: build
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)
	@echo "Pending rows and parts (signoff/pending):"
	@cat signoff/pending

test: pytest signoff

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
