# gelhold-synth: make lock (the locked loop on transistors at typical) and make test (CI).
PY      ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt

.PHONY: setup test unit lock loop model logic synth vco plots clean

setup:                 ## all set-up on a fresh machine (Debian and Python packages)
	bash tools/setup.sh

test: setup            ## what CI runs: the tests and every sign-off configuration
	bash .ci/run

unit: setup            ## the project's own tests alone
	$(PY) -m pytest -q tests

lock: setup            ## the main job: the whole loop locking on transistors at tt (67 ... 83 min),
	bash tools/record_lock.sh $(CORNER)   # figures printed and recorded in docs/runs/

loop: setup            ## the sign-off loop bench (its two-run form) at one corner
	$(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER)

model: setup           ## the model bench (block benches, fit, loop model) at one corner
	$(SIGNOFF) sim signoff/pll.toml model --corner $(CORNER)

logic: setup           ## the logic bench: pll_ctrl in Icarus under cocotb, around the loop model
	$(PY) tb/run_logic.py

synth: setup           ## pll_ctrl through Yosys to sky130_fd_sc_hd: no latch; cells and area
	mkdir -p build/logic
	sed "s#/opt/pdk#$(PDK_ROOT)#g" rtl/synth.ys > build/logic/synth.ys
	TMPDIR=/tmp yosys -q -s build/logic/synth.ys
	tail -n 40 build/logic/synth_stat.txt

vco: setup             ## the oscillator bench at one corner
	$(SIGNOFF) sim signoff/pll.toml vco --corner $(CORNER)

plots: setup           ## the PNGs in docs/plots/ from the last runs in build/
	$(PY) tools/plots.py

clean:
	rm -rf build
