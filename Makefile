#==============================================================================
# Makefile  Sample buffer benches, tests and sign-off
#==============================================================================

CONFIG   := signoff/sample_buffer.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
JOBS     ?= $(shell nproc)
BLOCKS   := input_stage summing_stage
CASES    := follower_n

.PHONY: deps bench test signoff check gm headroom supply-blocks crossings records sensitivity noise ibias plots pending clean layout layout-rules layout-png model model-params model-speed

# tools and packages
deps:
	@command -v ngspice >/dev/null || { echo "ngspice 45 is needed on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is needed on PATH"; exit 1; }
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet klayout

# main function at the typical corner, on the extracted drawn blocks
bench: deps layout
	signoff sim $(CONFIG) readout --corner tt

# measurement tests, then sign-off on every configuration
test: deps
	$(PYTHON) -m unittest discover -s tests -v

# The configurations run side by side, because the drawn blocks spend most of
# their time in single-threaded DRC, LVS and extraction.
signoff: deps layout
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) $$config > build/signoff.$$(basename $$config .toml).log 2>&1 & \
	done; \
	wait; \
	for config in $(CONFIGS); do \
	  log=build/signoff.$$(basename $$config .toml).log; \
	  cat $$log; \
	  verdict=$$(tail -n 1 $$log); \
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
gm: deps layout
	signoff sim $(CONFIG) gm --corner tt

headroom: deps layout
	signoff sim $(CONFIG) headroom --corner tt

# supply current of each block at tt, extracted input and summing stages
supply-blocks: deps layout
	signoff sim $(CONFIG) supply_blocks --corner tt

# crossing corners, once, outside sign-off
crossings: deps layout
	@mkdir -p build
	signoff run -j $(JOBS) crossings/crossings.toml --only spec | tee build/crossings.log
	$(PYTHON) crossings/table.py crossings/crossings.toml build/signoff/crossings doc/crossings.md

# offset near the rails and from the summing stage alone, recorded once
records: deps
	@mkdir -p build
	$(PYTHON) records/derive.py
	signoff run -j $(JOBS) records/offset_rails.toml --only spec | tee build/records.rails.log
	signoff run -j $(JOBS) records/offset_summing.toml --only spec | tee build/records.summing.log

# offset share of every device at three levels, tt, once, outside sign-off
sensitivity: deps layout
	@mkdir -p build
	@signoff run -j $(JOBS) records/offset_sensitivity.toml --only spec > build/sensitivity.log; status=$$?; \
	cat build/sensitivity.log; \
	tail -n 1 build/sensitivity.log | grep -q "^SIGNOFF PARTIAL" || status=1; \
	cat build/signoff/offset_sensitivity/spec/offset_sensitivity/tt/command.log || status=1; \
	exit $$status

# follower noise and the kit's resistor noise at tt, once, outside sign-off
noise: deps layout
	@mkdir -p build
	@signoff run -j $(JOBS) records/noise.toml --only spec > build/noise.log; status=$$?; \
	cat build/noise.log; \
	tail -n 1 build/noise.log | grep -q "^SIGNOFF PARTIAL" || status=1; \
	cat build/signoff/noise/spec/noise/tt/post.log \
	    build/signoff/noise/spec/resistor_noise/tt/post.log || status=1; \
	$(PYTHON) -m measure noise_devices --dir build/signoff/noise/spec/noise/tt || status=1; \
	exit $$status

# specification rows at tt over the bias current, once, outside sign-off
ibias: deps layout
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

# real-number model from the committed parameters, in both simulators
MODEL_SOURCES := model/sample_buffer.sv model/tb_sample_buffer.sv
MODEL_PARAMS  := model/params/tt.txt

model: $(MODEL_SOURCES) $(MODEL_PARAMS)
	@command -v iverilog >/dev/null || { echo "model: iverilog is needed on PATH"; exit 1; }
	@command -v verilator >/dev/null || { echo "model: verilator is needed on PATH"; exit 1; }
	@mkdir -p build/model
	iverilog -g2012 -o build/model/tb_sample_buffer.vvp $(MODEL_SOURCES)
	vvp -n build/model/tb_sample_buffer.vvp +params=$(MODEL_PARAMS) +wave=build/model/step_icarus.dat
	verilator --binary --timing --top-module tb_sample_buffer -Mdir build/model/verilator \
	  -o tb_sample_buffer $(MODEL_SOURCES) >build/model/verilator.log
	build/model/verilator/tb_sample_buffer +params=$(MODEL_PARAMS) +wave=build/model/step_verilator.dat

# Run time of the 4 us step at tt: the extracted step deck again in ngspice,
# and the model with the committed parameters in both simulators, three runs
# each, one thread each. Outside sign-off; it gates nothing.
model-speed: deps layout
	@command -v iverilog >/dev/null || { echo "model-speed: iverilog is needed on PATH"; exit 1; }
	@command -v verilator >/dev/null || { echo "model-speed: verilator is needed on PATH"; exit 1; }
	@mkdir -p build/model_speed
	signoff sim $(CONFIG) step --corner tt --out build/model_speed/step
	$(PYTHON) benches/model_speed.py build/model_speed/step build/model_speed

# committed parameters from a model bench run folder at tt, RUN=.../spec/model/tt
model-params:
	@test -f "$(RUN)/model_params.txt" || { echo "model-params: give RUN=<model bench run folder at tt>"; exit 1; }
	@grep -q "at corner tt;" "$(RUN)/model_params.txt" || { echo "model-params: $(RUN) is not a run at tt"; exit 1; }
	@{ echo "# generated by make model-params from model_params.txt of a model bench run at tt (benches/model.py); do not edit"; \
	  tail -n +2 "$(RUN)/model_params.txt"; } >$(MODEL_PARAMS)
	@echo "model-params: $(MODEL_PARAMS) written from $(RUN)"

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
