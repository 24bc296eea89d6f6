PYTHON ?= python3
CORNER ?= tt_27C_1v80

.PHONY: all build deps lock test loop osc model signoff loop-all plots clean

all: build

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lock:
	rsync -rl --exclude pending ../shared/lock/ .

build: lock
	@command -v ngspice >/dev/null || { echo "ngspice not found"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff not found"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "sky130A not found under PDK_ROOT"; exit 1; }
	signoff validate signoff/giatank.toml

test:
	$(PYTHON) -m pytest -q tests

loop:
	signoff sim signoff/giatank.toml loop --corner $(CORNER)

osc:
	signoff sim signoff/giatank.toml osc --corner $(CORNER)

model:
	signoff sim signoff/giatank.toml model --corner $(CORNER)

signoff:
	signoff run signoff/giatank.toml

plots:
	$(PYTHON) benches/plot_tuning.py
	$(PYTHON) benches/plot_lock.py

clean:
	rm -rf build
