SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all build typical test pytest signoff pending corners core pictures crossed sweep clean timed polarity capture release span

all: build

LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))
MERGED := $(patsubst layout/%.py,build/extracted/%.merged.spice,$(wildcard layout/*.py))

build: build/sensor/sensor.osdi build/cosim/silpend_ctrl_cosim.so build/gmid/sg13_lv_nmos.txt $(LAYOUTS) $(MERGED)

build/sensor/sensor.osdi: sensor/sensor.va
	mkdir -p $(@D)
	openvaf $< -o $@

# vlnggen names the library after the first .v file
build/cosim/silpend_ctrl_cosim.so: rtl/silpend_ctrl_cosim.v rtl/silpend_ctrl.sv rtl/silpend_phase.sv
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice -- vlnggen ../../rtl/silpend_ctrl_cosim.v ../../rtl/silpend_ctrl.sv ../../rtl/silpend_phase.sv > vlnggen.log 2>&1 \
	  || { tail -40 vlnggen.log; exit 1; }
	test -f $@

build/gds/%.gds: layout/%.py cells/%.spice
	mkdir -p $(@D)
	klayout -b -r $< -rd out=$@

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

.PRECIOUS: build/extracted/%.spice

# the whole-circuit benches take the drawn cells with their parallel units merged
build/extracted/%.merged.spice: build/extracted/%.spice scripts/merge_parallel.py
	python3 scripts/merge_parallel.py $< $@

build/gmid/sg13_lv_nmos.txt: scripts/gmid.py
	python3 scripts/gmid.py --out build/gmid

# by hand, without CI's time limits: each run takes one to two hours on one core
typical: build
	@status=0; \
	python3 scripts/devsim.py benches/calib.sp $(RUNS)/calib $(CORNER) || status=1; \
	SIGNOFF_DIR=$(RUNS)/calib python3 -m silpend.offset || status=1; \
	python3 scripts/devsim.py benches/closedloop.sp $(RUNS)/closedloop $(CORNER) || status=1; \
	SIGNOFF_DIR=$(RUNS)/closedloop python3 -m silpend.closedloop || status=1; \
	exit $$status

pytest:
	python3 -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

test: build pytest
	@$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# recorded whole-circuit runs at tt that hold no row; each prints its figures
RUNS := build/runs
FRAME_US := 3.90625

timed: build
	python3 scripts/timed.py $(RUNS)/timed $(CORNER)

polarity: build
	python3 scripts/devsim.py benches/closedloop.sp $(RUNS)/polarity tt input_fs=0 xset_um=0.02 \
	  t_stop=$$(python3 -c "print(f'{1 + 49 * $(FRAME_US):.4f}u')")
	python3 -m silpend.runs polarity $(RUNS)/polarity

capture: build
	python3 scripts/devsim.py benches/closedloop.sp $(RUNS)/capture tt input_g=1 xset_um=-0.2245 \
	  t_stop=$$(python3 -c "print(f'{1 + 169 * $(FRAME_US):.4f}u')")
	python3 -m silpend.runs capture $(RUNS)/capture

# input at half full scale until valid has risen, then -1.2 FS: valid must fall and release run
release: build
	python3 scripts/devsim.py benches/closedloop.sp $(RUNS)/release $(CORNER) step_fs=-1.2 \
	  t_step=$$(python3 -c "print(f'{1 + 50 * $(FRAME_US):.4f}u')") \
	  t_stop=$$(python3 -c "print(f'{1 + 110 * $(FRAME_US):.4f}u')")
	python3 -m silpend.runs release $(RUNS)/release $$(python3 -c "print(1 + 50 * $(FRAME_US))")

# readings at -0.8 and +0.8 FS from balance
span: build
	python3 scripts/devsim.py benches/closedloop.sp $(RUNS)/span_low $(CORNER) input_fs=-0.8 xset_um=0.0256
	SIGNOFF_DIR=$(RUNS)/span_low python3 -m silpend.closedloop
	python3 scripts/devsim.py benches/closedloop.sp $(RUNS)/span_high $(CORNER) input_fs=0.8 xset_um=-0.0256
	SIGNOFF_DIR=$(RUNS)/span_high python3 -m silpend.closedloop

# the drawn cells: drc, lvs, extraction and their benches on the extracted netlists
DRAWN := $(filter-out signoff/silpend.toml,$(CONFIGS))

core: build
	@status=0; for config in $(DRAWN); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# layout pictures for the readme, made from the same scripts
pictures: $(LAYOUTS)
	for script in layout/*.py; do \
	  cell=$$(basename $$script .py); \
	  klayout -b -r $$script -rd out=build/gds/$$cell.gds -rd png=doc/$$cell.png; \
	done

# by hand: calibration and closed loop at ss and ff, calibration on ten mismatch seeds
JOBS ?= 4
corners: build
	python3 scripts/corners.py $(RUNS)/corners --jobs $(JOBS)

# by hand: each block's shortest deck at the crossings that the locked corners do not visit
crossed: build
	python3 scripts/crossed.py $(RUNS)/crossed

sweep:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
