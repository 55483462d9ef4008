# Vioquad: the two commands of the README, and the targets they use.
#   make lock    set up, run the whole transistor loop at tt, draw the lock transient
#   make test    set up, draw the core, run the tests and the sign-off (signoff/vco_core.toml, signoff/vioquad.toml)
SHELL := /bin/bash
PY := .venv/bin/python
CONFIG := signoff/vioquad.toml
CORE := signoff/vco_core.toml
# The layout scripts run on the machine's klayout module (/usr/bin/python3, which the kit's decks use too)
KLAYOUT_PY := /usr/bin/python3

.PHONY: setup layout lock test pytest signoff tuning behavioural time100 plots clean

setup: .venv/done

# The drawn oscillator core (release 0.3): GDS in build/, never committed; plots/vco_core_layout.png from it.
# Then Magic's extraction (signoff extract) with its fingers merged, the netlist the benches simulate.
layout:
	mkdir -p build/layout
	$(KLAYOUT_PY) layout/vco_core.py build/layout/vco_core.gds
	signoff extract layout/extract.toml vco_core
	$(KLAYOUT_PY) layout/pex_merge.py build/extracted/vco_core.spice build/layout/vco_core_pex.spice --schematic blocks/vco_core.spice

.venv/done: requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The loop deck at tt through signoff's own corner header, then the plot and the lock verdict.
# signoff's exit status is not this target's: the bench's other rows (a figure another bench
# has not made yet) must not stop the plot (R-16). The plotting step fails when the run left no
# verdict (a failed simulation: the bench writes loop.json only after a whole run) or when the
# loop did not lock.
LOCK_RUN := build/signoff/vioquad.sim.loop/spec/loop/tt
lock: setup
	-signoff sim $(CONFIG) loop --corner tt
	$(PY) benches/plots.py lock $(LOCK_RUN) --out plots/lock_tt.png

tuning: setup
	signoff sim $(CONFIG) tuning --corner tt
	$(PY) benches/plots.py tuning build/signoff/vioquad.sim.tuning/spec/tuning/tt

behavioural: setup
	$(PY) benches/behavioural.py

time100: setup
	$(PY) benches/vioquad.py time100

pytest: setup layout
	$(PY) -m pytest -q tests

# Sign-off: only its last line SIGNOFF PASS is signed off; OPEN means every failure is on
# signoff/pending. FAIL and ERROR fail the target.
signoff: setup layout
	mkdir -p build
	set -o pipefail; signoff run $(CORE) | tee build/signoff_core.log
	@tail -n 1 build/signoff_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	set -o pipefail; signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: pytest signoff

clean:
	rm -rf build
