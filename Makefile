PYTHON ?= python3
CORNER ?= tt
export OMP_NUM_THREADS = 1

.PHONY: lane test setup unit signoff plots clean

# SET-UP
setup:
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@test -f $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi || { echo "ASAP7 models not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# MAIN JOB
lane: setup
	$(PYTHON) benches/lane.py --corner $(CORNER)

# CHECKS
unit: setup
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: setup
	signoff run signoff/rx.toml

test: unit signoff
	@cat signoff/pending

# PLOTS
plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_channel.py
	for corner in tt ss_hot ss_cold ff_cold; do \
	  if [ -f build/lane/$$corner/lane/lane.dat ]; then $(PYTHON) scripts/plot_eye.py $$corner; \
	  else echo "no lane run at $$corner (make lane CORNER=$$corner), so no eye plot"; fi; \
	done

clean:
	rm -rf build
