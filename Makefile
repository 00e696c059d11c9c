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

clean:
	rm -rf build
