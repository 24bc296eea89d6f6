PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
CORNER ?= tt_27C_1v80
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout layout-png extracted lint deps lock test logic loop loop-whole creep-probe osc model gain jitter monitor drift drift-vmid start release bias point-accuracy signoff plots noise-plot clean bank-steps band-kick band-search-kick

all: build

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# refreshes the committed copy of the locked files; never part of build or CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# verilator and yosys (read_slang) on the logic, any warning fails
lint:
	verilator --lint-only -Wall --quiet --top-module giatank_logic $(wildcard rtl/*.sv)
	mkdir -p build
	yosys -q -e '.' -l build/lint_yosys.log -p "read_slang -Wextra -Wconversion -Werror $(wildcard rtl/*.sv) --top giatank_logic; proc; check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$sr" \
		|| { grep -i -A4 "error\|warning" build/lint_yosys.log; exit 1; }

build: lint layout extracted
	@command -v ngspice >/dev/null || { echo "ngspice not found"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff not found"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "sky130A not found under PDK_ROOT"; exit 1; }
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

# the oscillator core's drawing, build/layout/osc_core.gds; it prints every tank path's resistance and
# writes spice/coil.sp with each side's worst
layout:
	$(PYTHON_EXE) layout/osc_core.py

# the drawn core as Magic extracts it, then with its parallel fingers merged (the netlist that the
# benches simulate; Magic writes every finger as its own device, about three times the CPU)
extracted: layout
	signoff extract layout/extract.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/osc_core.spice build/extracted/osc_core_merged.spice

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/osc_core.gds doc/osc_core_layout.png

# the logic's cocotb cases around the model and its reset test; the bench has no corner of its own
logic:
	signoff sim signoff/giatank.toml logic --corner tt_27C_1v80

loop:
	signoff sim signoff/giatank.toml loop --corner $(CORNER)

osc:
	signoff sim signoff/giatank.toml osc --corner $(CORNER)

model:
	signoff sim signoff/giatank.toml model --corner $(CORNER)

# the model's bandwidth and margin rows and the pump's codes at slow transistors, -40 C and 1.71 V
gain:
	signoff sim signoff/giatank.toml gain --corner ss_m40C_1v89 --at vdd=1.71

# the jitter estimate alone at tt: the calibrated band's loop and the noise and ISF runs
jitter:
	signoff sim signoff/giatank.toml jitter --corner tt_27C_1v80

# the monitor's readings and the band table, then the eight mismatch samples of the divider
monitor:
	signoff sim signoff/giatank.toml monitor --corner $(CORNER)

# the whole settling run on transistors, longer than the 30 minutes a corner of CI
loop-whole:
	$(PYTHON) benches/corner.py loop_whole --corner $(CORNER)

# the held tank's creep after its kick, node by node, at band 7 (7 to 9 CPU-minutes at tt)
creep-probe:
	$(PYTHON) benches/creep_probe.py --corner $(CORNER)

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# a 10 ns tuning point against the same point run for 60 ns
point-accuracy:
	$(PYTHON) benches/point_accuracy.py --corner $(CORNER)

# the drift rows are the model bench's; drift.py alone simulates both ends of the junction range
drift:
	signoff sim signoff/giatank.toml model --corner $(CORNER)

# f at V_mid of bands 0, 7 and 15 at both ends of the junction range
drift-vmid:
	$(PYTHON) benches/drift_vmid.py --corner $(CORNER)

start:
	signoff sim signoff/osc_core.toml start --corner $(CORNER)

# the release deck alone with the pump enabled at acquire, as the sequencer once did (TIMING=new for today's)
TIMING ?= old
release:
	$(PYTHON) benches/stage_pump.py --corner $(CORNER) --release $(TIMING)

# each code's frequency step and added capacitance; the extracted core with
# CORE=build/extracted/osc_core_merged.spice (from make extracted)
bank-steps:
	$(PYTHON) benches/bank_steps.py --corner $(CORNER) $(if $(CORE),--core $(CORE))

# VB_TEMP's move after single bits step both ways, against runs that hold their code (about 15
# CPU-minutes a corner with all four bits); CORE= another osc_core netlist, BITS= a subset such as 0,3
BITS ?= 0,1,2,3
band-kick:
	$(PYTHON) benches/band_kick.py --corner $(CORNER) --bits $(BITS) $(if $(CORE),--core $(CORE))

# core, coil and bias through the band search's codes at ss_125C_1v71 and the trim's holds (about 37
# CPU-minutes)
SEARCH_CORNER ?= ss_125C_1v71
band-search-kick:
	$(PYTHON) benches/band_kick.py --corner $(SEARCH_CORNER) --sequence $(if $(CORE),--core $(CORE))

# the bias block from enable with the core's loads, and at tt the noise of VB_TEMP and the taps
bias:
	signoff sim signoff/giatank.toml bias --corner $(CORNER)

# tuning curves at tt (CORE= an extracted core netlist) and the lock from a loop bench's trace
LOCK_JSON ?= build/design/tt_27C_1v80/loop_errors.json
# what the plotted runs simulated, for the titles
SOURCE ?= schematic
plots:
	mkdir -p build
	$(PYTHON) benches/stage_osc.py --corner tt_27C_1v80 --skip hold,cnode,start --json build/osc_tt.json $(if $(CORE),--core $(CORE))
	$(PYTHON) benches/plot_tuning.py build/osc_tt.json doc/tuning_tt.png --title "oscillator tuning at tt_27C_1v80 ($(SOURCE))"
	$(PYTHON) benches/plot_lock.py $(LOCK_JSON) doc/lock_tt.png --source "$(SOURCE)"

# phase noise by source from the spectra that the model bench writes at tt
NOISE_JSON ?= build/design/tt_27C_1v80/phase_noise.json
noise-plot:
	$(PYTHON) benches/plot_noise.py $(NOISE_JSON) doc/phase_noise.png --source "$(SOURCE)"

clean:
	rm -rf build
