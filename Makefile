#==============================================================================
# Makefile  Sample buffer benches, tests and sign-off
#==============================================================================

CONFIG   := signoff/sample_buffer.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
JOBS     ?= $(shell nproc)

.PHONY: deps bench test signoff check gm headroom pending clean

# tools and packages
deps:
	@command -v ngspice >/dev/null || { echo "ngspice 45 is needed on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is needed on PATH"; exit 1; }
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy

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
	$(MAKE) --no-print-directory signoff

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# design runs outside sign-off
gm: deps
	signoff sim $(CONFIG) gm --corner tt

headroom: deps
	signoff sim $(CONFIG) headroom --corner tt

clean:
	rm -rf build
