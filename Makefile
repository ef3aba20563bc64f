# Nowla: build, benches and checks.
#   make            builds what the benches need (the logic's Icarus image, the model, the
#                   drawn core's GDS) and the Python env
#   make whole      the main job: the whole circuit at typical (power-up, calibration by the
#                   logic, a 5.5 GHz tone), printing the code and the gain
#   make check      the tests: unit tests, then `signoff run` on every configuration in signoff/
#                   (nowla.toml, nowla_core.toml, nowla_ends.toml; not the *.limits.toml)
#   make sizing     the inversion-coefficient sizing tables (doc/sizing.md), not a CI row
#   make crossings  each block's shortest bench at the crossings of the ranges (doc/crossings.md), not a CI row
#   make cal-offset the calibration with one comparator input shifted by +-5 mV, not a CI row
#   make range-ends the mismatch bench, 40 seeds at each of the four range ends of
#                   signoff/nowla_ends.toml (doc/range_ends.md), not a CI row (CI runs 20)
#   make mismatch-200 the mismatch bench, 200 seeds at ss_cold (doc/mismatch_200.md), not a CI row
#   make code-sweep gm and S21 against the DAC code at each corner (build/code_sweep), not a CI row
#   make datasheet-plots  the datasheet's plots and results table (doc/datasheet/, doc/datasheet.md)
#                   from the last `signoff run signoff/nowla.toml` (build/signoff/nowla) and code-sweep
#   make s2p        Touchstone views (views/nowla_CORNER.s2p) from the same run's rf bench
#   make force-line the cal bench with 5 ohm in each force line, with the comparator on the sense
#                   lines and (for reference) on the force lines (doc/force_line.md), not a CI row
#   make model-records the model's records (linearity over input power, calibration over 1000
#                   seeds a corner and range end; doc/model.md), not a CI row
# The sign-off tool `signoff` must be on PATH; only its last line SIGNOFF PASS is a sign-off.

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PYTHONPATH := $(abspath meas)

LOGIC_PYTHON := $(PYTHON)
# a plain `make` builds everything (the included files' first targets would win otherwise)
.DEFAULT_GOAL := all
include Makefile.logic
include Makefile.model
include Makefile.layout

.PHONY: all venv whole check unit signoff sizing crossings cal-offset range-ends mismatch-tran mismatch-200 \
	code-sweep datasheet-plots s2p model-records clean

all: venv rtl model layout

venv: $(VENV)/.done
$(VENV)/.done: meas/requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r meas/requirements.txt
	touch $@

whole: all
	signoff sim signoff/nowla.toml whole --corner tt

unit: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/; those that simulate no drawn cell (BESIDE) run beside the
# others at the lowest priority (nice 19), so that they take the cores that the others' tails
# (their faults, their longest benches) leave idle; their logs follow once all have ended
BESIDE := signoff/nowla_ends.toml
signoff: all
	@mkdir -p build/logs; rm -f build/logs/*.rc; \
	for c in $(BESIDE); do n=$$(basename $$c .toml); \
	  ( nice -n 19 signoff run $$c > build/logs/$$n.log 2>&1; echo $$? > build/logs/$$n.rc ) & done; \
	rc=0; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  case " $(BESIDE) " in *" $$c "*) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	wait; for c in $(BESIDE); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c (ran beside the others)"; cat build/logs/$$n.log; \
	  [ "$$(cat build/logs/$$n.rc 2>/dev/null)" = 0 ] || rc=1; done; exit $$rc

# the tests: the unit tests run beside the sign-off (they take one core), their log last
check: all
	@mkdir -p build/logs; rm -f build/logs/unit.rc; \
	( $(PYTHON) -m pytest -q tests > build/logs/unit.log 2>&1; echo $$? > build/logs/unit.rc ) & \
	$(MAKE) --no-print-directory signoff; rc=$$?; wait; \
	echo "== unit tests (pytest, ran beside the sign-off)"; cat build/logs/unit.log; \
	[ "$$(cat build/logs/unit.rc 2>/dev/null)" = 0 ] || rc=1; exit $$rc

sizing: all
	$(PYTHON) benches/sizing/ic_sizing.py
	$(PYTHON) benches/sizing/headroom.py -j 4

crossings: all
	$(PYTHON) benches/crossings.py

cal-offset: all
	$(PYTHON) benches/cal_offset.py

range-ends: all
	$(PYTHON) benches/range_ends.py

mismatch-200: all
	$(PYTHON) benches/mismatch_200.py

mismatch-tran: all
	$(PYTHON) benches/mismatch_doc.py tran

code-sweep: all
	for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/nowla.toml code_sweep --corner $$c --out build/code_sweep/$$c || exit 1; done

datasheet-plots: venv
	$(PYTHON) tools/datasheet_plots.py build/signoff/nowla \
	  --code-sweep build/code_sweep/tt build/code_sweep/ss_cold build/code_sweep/ff_hot

s2p: venv
	$(PYTHON) tools/write_s2p.py build/signoff/nowla views

model-records: all
	$(PYTHON) benches/model/records.py --sim -j 2

.PHONY: force-line
force-line: all
	$(PYTHON) benches/force_line.py

clean:
	rm -rf build
