# gelhold-synth: make lock (the locked loop on transistors at typical) and make test (CI).
PY      ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt

.PHONY: setup test unit lock loop model logic synth flow vco layout extract netlist plots crossings coldstart clean

setup:                 ## all set-up on a fresh machine (Debian and Python packages)
	bash tools/setup.sh

test: setup            ## what CI runs: the tests and every sign-off configuration
	bash .ci/run

unit: setup            ## the project's own tests alone
	$(PY) -m pytest -q tests

lock: setup netlist    ## the main job: the whole loop locking on transistors at tt (about an hour),
	bash tools/record_lock.sh $(CORNER) $(MOST)   # figures recorded in docs/runs/; MOST=150 ends it there

loop: setup netlist    ## the sign-off loop bench (its two-run form) at one corner
	$(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER)

model: setup netlist   ## the model bench (block benches, fit, loop model) at one corner
	$(SIGNOFF) sim signoff/pll.toml model --corner $(CORNER)

logic: setup           ## the logic bench: pll_ctrl in Icarus under cocotb, around the loop model
	$(PY) tb/run_logic.py

synth: setup           ## pll_ctrl through Yosys to sky130_fd_sc_hd: no latch; cells and area
	mkdir -p build/logic
	sed "s#/opt/pdk#$(PDK_ROOT)#g" rtl/synth.ys > build/logic/synth.ys
	TMPDIR=/tmp yosys -q -s build/logic/synth.ys
	tail -n 40 build/logic/synth_stat.txt

flow: setup            ## pll_ctrl through the stock OpenROAD flow (sky130hd) into build/flow/: DRC, slack
	$(PY) flow/run_flow.py  # at the slow and fast corners; about 10 minutes on 2 threads

vco: setup netlist     ## the oscillator bench at one corner
	$(SIGNOFF) sim signoff/pll.toml vco --corner $(CORNER)

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:                ## the ring core drawn from its Magic scripts into build/layout/ (.mag)
	rm -rf build/layout && mkdir -p build/layout
	for c in ring_cell cap_bank ring_core; do \
	  (cd build/layout && $(MAGIC) ../../layout/$$c.tcl < /dev/null > $$c.log 2>&1) || { tail -n 30 build/layout/$$c.log; exit 1; }; \
	  grep -q "^LAYOUT DONE $$c" build/layout/$$c.log || { tail -n 30 build/layout/$$c.log; echo "layout: $$c.tcl did not finish"; exit 1; }; \
	done

extract: layout        ## the drawn core as Magic extracts it (capacitance only): build/extracted/ring_core.spice
	$(SIGNOFF) extract signoff/ring_core.toml ring_core

netlist: extract       ## the drawn core's netlist as signoff/pll.toml simulates it: its fingers merged
	$(PY) tools/merge_parallel.py build/extracted/ring_core.spice build/netlist/ring_core.spice

plots: setup           ## the PNGs in docs/plots/ from the last runs in build/
	$(PY) tools/plots.py

crossings: setup netlist ## each block's shortest bench at the crossings of the spec's ranges (outside CI,
	bash tools/crossings.sh   # about 1.5 h on two cores): results and failures in docs/runs/crossings.md

coldstart: setup netlist ## pll_ctrl (Icarus, d_cosim) and the loop side on transistors from en to locked, N=16
	$(PY) benches/coldstart.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) --ndiv $(or $(N),16) $(if $(PARAMS),--params $(PARAMS))  # outside CI; TEMP=-40, PARAMS=path; record: docs/runs/coldstart.md

clean:
	rm -rf build
