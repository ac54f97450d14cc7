# gelhold-synth: make lock (the locked loop on transistors at typical) and make test (CI).
PY      ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt

.PHONY: setup test unit lock loop vco plots clean

setup:                 ## all set-up on a fresh machine (Debian and Python packages)
	bash tools/setup.sh

test: setup            ## what CI runs: the tests and every sign-off configuration
	bash .ci/run

unit: setup            ## the project's own tests alone
	$(PY) -m pytest -q tests

lock: setup            ## the main job: the whole loop locking on transistors at tt (about 47 min),
	bash tools/record_lock.sh $(CORNER)   # figures printed and recorded in docs/runs/

loop: setup            ## the sign-off loop bench (its two-run form) at one corner
	$(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER)

vco: setup             ## the oscillator bench at one corner
	$(SIGNOFF) sim signoff/pll.toml vco --corner $(CORNER)

plots: setup           ## the PNGs in docs/plots/ from the last runs in build/
	$(PY) tools/plots.py

clean:
	rm -rf build
