PYTHON ?= python3
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS = 1
export OPENBLAS_NUM_THREADS = 1

.PHONY: lane test setup unit signoff plots blocks pi-mismatch readme datasheet clean lint logic reset flow wires wires-table

# SET-UP
setup:
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { echo "Python 3.11 or later is needed"; exit 1; }
	@test -f $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi || { echo "ASAP7 models not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# MAIN JOB
lane: setup
	@echo "lane at $(CORNER): started $$(date -u +%H:%M:%S); the bench took about 8 minutes at tt on a quiet machine, its two runs side by side"
	$(PYTHON) benches/lane.py --corner $(CORNER)
	@echo "lane at $(CORNER): ended $$(date -u +%H:%M:%S)"

# CHECKS
# One BLAS thread, as in the benches: a pool of them spins against busy cores
unit: setup
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1 $(PYTHON) -m unittest discover -s tests -t . -v

signoff: setup
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	signoff run signoff/rx.toml

test: lint unit signoff
	@cat signoff/pending

# BLOCK BENCHES AT ONE CORNER
blocks: setup
	for bench in pi sampler retiming model; do \
	  echo "$$bench at $(CORNER): started $$(date -u +%H:%M:%S)"; \
	  $(PYTHON) benches/$$bench.py --corner $(CORNER) || exit 1; \
	done

# Every code of the D0 slice with each of the 16 mismatch seeds, about 2 CPU-minutes a seed
PI_PROCESSES ?= 2
pi-mismatch: setup
	@echo "pi-mismatch at $(CORNER): started $$(date -u +%H:%M:%S)"
	$(PYTHON) benches/pi.py --corner $(CORNER) --mismatch --jobs $(PI_PROCESSES)
	@echo "pi-mismatch at $(CORNER): ended $$(date -u +%H:%M:%S), seeds.csv and each seed's delays in build/pi_mismatch/$(CORNER)"

# DOUBLED WIRE LOADS
# Every margin bench with wire_scale=2, then wire_scale_pi=2, then wire_scale_clk=2, at tt and
# ss_hot, about 360 CPU-minutes in all. WIRES_PROCESSES counts ngspice processes, and each
# bench runs up to two of its own.
WIRES_PROCESSES ?= 4
WIRES_RUNS ?= build/wires
WIRES_BASELINE ?= build/signoff/rx/spec
wires: setup
	$(PYTHON) scripts/wires_run.py --processes $(WIRES_PROCESSES) --folder $(WIRES_RUNS)

wires-table:
	$(PYTHON) scripts/wires_table.py $(WIRES_RUNS) $(WIRES_BASELINE) --write doc/datasheet.rst

# LOGIC
lint:
	@command -v verilator >/dev/null || { echo "verilator is not on PATH"; exit 1; }
	@command -v yosys >/dev/null || { echo "yosys is not on PATH"; exit 1; }
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module rx_logic rtl/*.sv
	yosys -q -p 'read_slang rtl/*.sv --top rx_logic; hierarchy -top rx_logic; proc; check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr'

logic: setup
	$(PYTHON) benches/logic.py

reset: setup
	$(PYTHON) benches/reset.py

# The routed logic through the stock OpenROAD flow, on two threads
flow: setup
	@command -v openroad >/dev/null || { echo "openroad is not on PATH"; exit 1; }
	@echo "flow: started $$(date -u +%H:%M:%S)"
	$(PYTHON) benches/flow.py
	@echo "flow: ended $$(date -u +%H:%M:%S)"

# PLOTS
# Each plot is drawn from the run folders named here; CI's are under build/signoff/rx/spec.
LANE_RUNS ?= build/lane
MODEL_RUNS ?= build/model
LOGIC_RUN ?= build/logic
FLOW_RUN ?= build/flow
plots: setup
	$(PYTHON) scripts/plot_channel.py
	for corner in tt ss_hot ss_cold ff_cold; do \
	  if [ -f $(LANE_RUNS)/$$corner/lane1/lane.dat ]; then $(PYTHON) scripts/plot_eye.py $$corner $(LANE_RUNS)/$$corner || exit 1; \
	  else echo "no lane run at $$corner in $(LANE_RUNS) (make lane CORNER=$$corner), so no eye plot"; fi; \
	  if [ -f $(MODEL_RUNS)/$$corner/loop_errors.json ]; then $(PYTHON) scripts/plot_bathtub.py $$corner $(MODEL_RUNS)/$$corner || exit 1; \
	  else echo "no model bench run at $$corner in $(MODEL_RUNS) (python3 benches/model.py --corner $$corner), so no bathtub plot"; fi; \
	done
	if [ -f $(LOGIC_RUN)/blocks/parameters.json ]; then $(PYTHON) scripts/plot_training.py $(LOGIC_RUN)/blocks/parameters.json; \
	else echo "no logic bench run in $(LOGIC_RUN) (make logic), so no training trace"; fi
	if [ -f $(FLOW_RUN)/run.json ]; then $${PYTHON_EXE:-python3} scripts/plot_layout.py $(FLOW_RUN); \
	else echo "no flow bench run in $(FLOW_RUN) (make flow), so no layout plot"; fi

# README TABLES FROM THE LAST SIGNOFF RUN
readme:
	$(PYTHON) scripts/readme_results.py build/signoff/rx/spec --write README.md

# DATASHEET TABLES FROM THE LAST SIGNOFF RUN
SIGNOFF_RUN ?= build/signoff/rx
RUN_NAME ?= the signoff run in $(SIGNOFF_RUN)
datasheet:
	$(PYTHON) scripts/datasheet_tables.py $(SIGNOFF_RUN) --run "$(RUN_NAME)" --write doc/datasheet.rst

clean:
	rm -rf build
