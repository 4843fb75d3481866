PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typical layout antenna venv test signoff pending check clean results datasheet crossings extraction cycles corners

all: typical

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(wildcard layout/*.tcl)

# Modulator at typical, fast and slow mode
typical: layout
	signoff sim signoff/lowfeed.toml dc --corner tt

# Drawn cells; each area is printed from its run's log
DRAWN := int1 int2 quantizer bias clockgen inchop

layout: $(DRAWN:%=build/%.gds) $(DRAWN:%=build/%_merged.spice)

build/%.gds: layout/%.tcl $(LAYOUT)
	mkdir -p build
	rm -f $@
	cd build && $(MAGIC) ../layout/$*.tcl < /dev/null > $*.log 2>&1
	@test -s $@ || { tail -20 build/$*.log; echo "layout: build/$*.gds was not written"; exit 1; }
	@grep '$* area' build/$*.log

# Flat extraction with parallel fingers merged, the netlist that the benches simulate
build/%_merged.spice: build/%.gds layout/extract.tcl tools/merge_fingers.py $(wildcard circuits/*.spice)
	rm -rf build/extract/$* && mkdir -p build/extract/$*
	cp $< build/extract/$*/
	cd build/extract/$* && CELL=$* $(MAGIC) ../../../layout/extract.tcl < /dev/null > extract.log 2>&1
	@test -s build/extract/$*/$*_flat.spice || { tail -20 build/extract/$*/extract.log; echo "layout: Magic wrote no extraction of $*"; exit 1; }
	$(PYTHON_BASE) tools/merge_fingers.py build/extract/$*/$*_flat.spice $* circuits/*.spice -o $@

# Magic's antenna check of every drawn cell, run by the extraction; any violation fails
antenna: layout
	$(PYTHON_BASE) tools/antenna_report.py $(DRAWN:%=build/extract/%/extract.log)

# Picture of a built layout for the docs
doc/%_layout.png: build/%.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/ready

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# Every configuration, whole and side by side; each log is printed when all have ended, and its
# last line is its verdict. The modulator takes every core but one and each drawn cell one, so the
# sine record, the longest run, never shares a core with more runs than there are cores.
CORES := $(shell nproc)
MODULATOR_JOBS := $(shell n=$(CORES); echo $$(( n > 2 ? n - 1 : 1 )))

signoff: layout
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		case $$config in signoff/lowfeed.toml) jobs=$(MODULATOR_JOBS);; *) jobs=1;; esac; \
		signoff run -j $$jobs $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# The tests and every sign-off side by side, then the antenna check and the open items, whatever
# failed before them
check:
	@mkdir -p build/logs; status=0; \
	$(MAKE) signoff > build/logs/signoff.out 2>&1 & pid=$$!; \
	$(MAKE) test || status=1; \
	wait $$pid || status=1; cat build/logs/signoff.out; \
	$(MAKE) antenna || status=1; \
	$(MAKE) pending; exit $$status

clean:
	rm -rf build $(VENV)

# README results table from the last whole run: make results RUN="words naming the run"
results:
	$(PYTHON_BASE) tools/results_table.py "$(RUN)"

# Datasheet plots and performance table from the last whole run: make datasheet RUN="words naming the run"
datasheet: $(VENV)/ready
	$(PYTHON) tools/datasheet_plots.py build/signoff/lowfeed doc/plots
	$(PYTHON) tools/datasheet_table.py "$(RUN)"

# Crossings of the specification's ranges, outside CI; each bench's figures in build/crossings/
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot_lowrc,ff_cold_highrc
MIXED := sf_cold,fs_cold

crossings: layout
	mkdir -p build/crossings
	@status=0; \
	signoff sim crossings/lowfeed.toml tgate clockgen comparator ota1 ota2 settle --corner $(CROSSINGS) --samples 0 -j 6 \
		--out build/crossings/ranges > build/crossings/ranges.txt || status=1; \
	signoff sim crossings/lowfeed.toml tgate clockgen comparator ota1 ota2 --corner $(MIXED) --samples 0 -j 6 \
		--out build/crossings/mixed > build/crossings/mixed.txt || status=1; \
	cat build/crossings/ranges.txt build/crossings/mixed.txt; exit $$status

# int1's merged extraction against Magic's flat one and the schematic, outside CI; figures in build/extraction/
VIEWS := extraction/int1_views.toml
MAGIC_VIEW := -D int1_view=

extraction: layout
	mkdir -p build/extraction
	@status=0; \
	for view in merged magic schematic; do \
		case $$view in merged) flag="";; magic) flag="$(MAGIC_VIEW)";; schematic) flag="--schematic";; esac; \
		signoff sim $(VIEWS) int1_offset --corner ss_hot --samples 40 -j 4 $$flag \
			--out build/extraction/offset_$$view > build/extraction/offset_$$view.txt || status=1; \
	done; \
	for view in merged magic; do \
		case $$view in merged) flag="";; magic) flag="$(MAGIC_VIEW)";; esac; \
		signoff sim $(VIEWS) settle --corner tt,ss_hot -j 4 $$flag \
			--out build/extraction/settle_$$view > build/extraction/settle_$$view.txt || status=1; \
		signoff sim $(VIEWS) dc --corner tt,ss_hot --at xin=0.5 -j 4 $$flag \
			--out build/extraction/dc_$$view > build/extraction/dc_$$view.txt || status=1; \
	done; \
	grep -h "mismatch:\|^settle\|^dc" build/extraction/*.txt; exit $$status

# 50 cycles of the modulator at tt, with the drawn cells extracted and with every block a schematic,
# outside CI; each run's time in build/cycles/
cycles: layout
	mkdir -p build/cycles
	@status=0; \
	signoff sim extraction/cycles.toml cycles --corner tt --out build/cycles/extracted > build/cycles/extracted.txt & one=$$!; \
	signoff sim extraction/cycles.toml cycles --corner tt --schematic --out build/cycles/schematic > build/cycles/schematic.txt & two=$$!; \
	wait $$one || status=1; wait $$two || status=1; \
	grep -h "dout_mean" build/cycles/*.txt; \
	$(PYTHON_BASE) tools/bench_times.py --seconds build/cycles/extracted build/cycles/schematic || status=1; exit $$status

# The chop, mode-change and wake-up benches at the corners that CI leaves out, without mismatch, and
# the sine record at ss_hot and ff_cold, outside CI; figures in build/corners/
corners: layout
	mkdir -p build/corners
	@status=0; \
	signoff sim extraction/corners.toml chop --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 4 \
		--out build/corners/chop > build/corners/chop.txt || status=1; \
	signoff sim extraction/corners.toml modechange --corner tt,ss_hot,ff_cold -j 6 \
		--out build/corners/modechange > build/corners/modechange.txt || status=1; \
	signoff sim extraction/corners.toml wakeup --corner tt,ss_hot,ff_cold -j 6 \
		--out build/corners/wakeup > build/corners/wakeup.txt || status=1; \
	signoff sim extraction/corners.toml sine --corner ss_hot,ff_cold -j 2 \
		--out build/corners/sine > build/corners/sine.txt || status=1; \
	cat build/corners/chop.txt build/corners/modechange.txt build/corners/wakeup.txt build/corners/sine.txt; exit $$status
