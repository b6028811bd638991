#==============================================================================
# Makefile  Sample buffer benches, tests and sign-off
#==============================================================================

CONFIG   := signoff/sample_buffer.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
JOBS     ?= $(shell nproc)
BLOCKS   := input_stage summing_stage
CASES    := follower_n

.PHONY: deps bench test signoff check gm headroom crossings records noise ibias plots pending clean layout layout-rules layout-png

# tools and packages
deps:
	@command -v ngspice >/dev/null || { echo "ngspice 45 is needed on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is needed on PATH"; exit 1; }
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet klayout

# main function at the typical corner
bench: deps
	signoff sim $(CONFIG) readout --corner tt

# measurement tests, then sign-off on every configuration
test: deps
	$(PYTHON) -m unittest discover -s tests -v

signoff: deps
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) $$config | tee build/signoff.$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff.$$(basename $$config .toml).log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) status=1 ;; \
	  esac; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

check: test
	@mkdir -p build
	$(MAKE) --no-print-directory layout
	$(MAKE) --no-print-directory layout-rules
	$(MAKE) --no-print-directory signoff

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# design runs outside sign-off
gm: deps
	signoff sim $(CONFIG) gm --corner tt

headroom: deps
	signoff sim $(CONFIG) headroom --corner tt

# crossing corners, once, outside sign-off
crossings: deps
	@mkdir -p build
	signoff run -j $(JOBS) crossings/crossings.toml --only spec | tee build/crossings.log
	$(PYTHON) crossings/table.py crossings/crossings.toml build/signoff/crossings doc/crossings.md

# offset near the rails and from the summing stage alone, recorded once
records: deps
	@mkdir -p build
	$(PYTHON) records/derive.py
	signoff run -j $(JOBS) records/offset_rails.toml --only spec | tee build/records.rails.log
	signoff run -j $(JOBS) records/offset_summing.toml --only spec | tee build/records.summing.log

# follower noise and the kit's resistor noise at tt, once, outside sign-off
noise: deps
	@mkdir -p build
	@signoff run -j $(JOBS) records/noise.toml --only spec > build/noise.log; status=$$?; \
	cat build/noise.log; \
	tail -n 1 build/noise.log | grep -q "^SIGNOFF PARTIAL" || status=1; \
	cat build/signoff/noise/spec/noise/tt/post.log \
	    build/signoff/noise/spec/resistor_noise/tt/post.log || status=1; \
	exit $$status

# specification rows at tt over the bias current, once, outside sign-off
ibias: deps
	@mkdir -p build
	@commit=$$(git rev-parse --short HEAD); \
	signoff run -j $(JOBS) records/ibias.toml --only spec | tee build/ibias.log; \
	$(PYTHON) records/ibias_table.py records/ibias.toml build/signoff/ibias doc/ibias.md $$commit

# datasheet curves from the run folders of one run
RUN      ?= build/signoff
RUN_NAME ?= run in $(RUN)

plots: deps
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py $(RUN) --run-name "$(RUN_NAME)"

# drawn blocks: PCell scripts, own rule measurement, pictures
layout: deps
	@command -v klayout >/dev/null || { echo "layout: klayout is needed on PATH"; exit 1; }
	@mkdir -p build/gds; status=0; \
	for block in $(BLOCKS) $(CASES); do \
	  if [ ! -f layout/$$block.py ]; then \
	    echo "layout: layout/$$block.py is missing, so build/gds/$$block.gds is not drawn" >&2; \
	    status=1; continue; \
	  fi; \
	  klayout -b -r layout/$$block.py || status=1; \
	done; \
	exit $$status

layout-rules: deps
	@ls build/gds/*.gds >/dev/null 2>&1 || { echo "layout-rules: no GDS in build/gds, run make layout first"; exit 1; }
	$(PYTHON) layout/rules.py build/gds/*.gds

layout-png: deps
	$(PYTHON) layout/plot.py $(BLOCKS)

clean:
	rm -rf build
