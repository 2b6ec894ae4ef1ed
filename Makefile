# cemgen: double-height latch-array and register-file cells for IHP SG13G2
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/cemgen.toml
SPECS   := $(sort $(wildcard cells/*.toml))
NAMES   := $(basename $(notdir $(SPECS)))
TIMES   := build/ci-times.csv

# stage NAME COMMAND: run COMMAND, add its wall time to $(TIMES)
stage = @mkdir -p build; t0=$$(date +%s.%N); $(2); rc=$$?; t1=$$(date +%s.%N); \
	echo "$(1),$$(awk "BEGIN{printf \"%.1f\", $$t1 - $$t0}")" >> $(TIMES); exit $$rc

.PHONY: views switch extract char cells update-views drc lvs corners test check clean block cases size size-check

include flow/gls.mk

# THE REGISTER FILE BLOCK
KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
BLOCK   := build/block
ROWLEFS := $(sort $(wildcard lef/cem_*.lef))
CELLGDS := $(foreach n,$(NAMES),build/extracted/$(n).gds)

views:
	$(PYTHON) -m cemgen.views $(SPECS)

switch:
	$(PYTHON) -m cemgen.switch $(SPECS)

extract: views
	$(SIGNOFF) extract $(CONFIG) $(NAMES)

# CHARACTERISATION
# tables of both corners from the extracted netlists, Liberty from them, the delay bench decks,
# Verilog with specify delays from the typical Liberty, and the second calculations (doc/char_checks.rst)
CORNERS := typ_1p20V_25C slow_1p08V_125C

char: extract
	$(PYTHON) -m cemgen.char $(SPECS)
	for c in $(CORNERS); do $(PYTHON) -m cemgen.liberty build/char/$$c.json -o build/views/lib/cemgen_$$c.lib || exit 1; done
	$(PYTHON) -m cemgen.char.bench --run $(SPECS)
	$(PYTHON) -m cemgen.verilog --liberty build/views/lib/cemgen_typ_1p20V_25C.lib -d build/views/verilog $(SPECS)
	for c in kit hand setup load; do $(PYTHON) -m cemgen.char.second $$c || exit 1; done

cells: switch views extract char

# the checker and the characterisation run before the views are committed
update-views: cells
	mkdir -p lef lib verilog
	cp build/views/lef/*.lef lef/
	cp build/views/lib/*.lib lib/
	cp build/views/verilog/*.v verilog/
	cp build/views/benches/delay*.sp benches/

# THE AREA LOOP (outside CI): shrink the device groups of one cell while its delay rows hold with 1% to
# spare at both corners; each step in build/size/CELL, the record in doc/runs/size-CELL.csv, and the kept
# widths into the spec's shrink table (doc/area_loop.rst). Then make update-views.
size:
	@test -n "$(CELL)" || { echo "make size: give CELL=NAME"; exit 1; }
	$(PYTHON) -m cemgen.size cells/$(CELL).toml --write

# one real loop in make check (about 50 s on 2 cores): cem_wdrv_2's kept widths must equal its shrink table
size-check:
	$(PYTHON) -m cemgen.size cells/cem_wdrv_2.toml --csv build/size/size-cem_wdrv_2.csv --check

# array netlist, Yosys, OpenROAD, then one GDS by KLayout; the cells' GDS come from signoff extract
block:
	@test -z "$$(for f in $(CELLGDS); do test -f $$f || echo $$f; done)" || $(MAKE) --no-print-directory extract
	mkdir -p $(BLOCK)
	$(PYTHON) -m cemgen.array flow/rf4x4.toml --counts
	yosys -q -c flow/synth.tcl -l $(BLOCK)/synth.log > /dev/null 2>&1 || { tail -n 30 $(BLOCK)/synth.log; exit 1; }
	@echo "yosys: $$(grep -c '^Warning: ' $(BLOCK)/synth.log) warnings in $(BLOCK)/synth.log"
	openroad -exit -no_init flow/pnr.tcl > $(BLOCK)/pnr.log 2>&1 || { tail -n 30 $(BLOCK)/pnr.log; exit 1; }
	cat $(BLOCK)/area.rpt
	klayout -zz -r flow/def2gds.py -rd top=rf4x4 -rd def_file=$(BLOCK)/rf4x4.def -rd out_file=$(BLOCK)/rf4x4.gds \
		-rd lefs="$(KIT)/lef/sg13g2_tech.lef $(KIT)/lef/sg13g2_stdcell.lef lef/cemgen_dh.lef $(ROWLEFS)" \
		-rd gds="$(KIT)/gds/sg13g2_stdcell.gds $(CELLGDS)"

drc:
	$(SIGNOFF) run $(CONFIG) --only drc

lvs:
	$(SIGNOFF) run $(CONFIG) --only lvs

# after make cells
corners:
	$(SIGNOFF) run $(CONFIG) --only logic,spec,arcs

test:
	$(PYTHON) -m pytest -q tests

# TEST CASES THROUGH THE DRAWN CHECKS
# the cells of signoff/cases.toml from tests/cases/NAME.toml: the switch check, then signoff's
# drc, lvs and pex on their build in build/cases
CASES := ly_split_nor2 ly_a22oi_both

cases:
	$(PYTHON) -m cemgen.switch $(foreach n,$(CASES),tests/cases/$(n).toml)
	$(PYTHON) -m cemgen.views --build build/cases $(foreach n,$(CASES),tests/cases/$(n).toml)
	$(SIGNOFF) run signoff/cases.toml --only drc,lvs,pex > build/cases/signoff.txt 2>&1; rc=$$?; cat build/cases/signoff.txt; \
		test $$rc -eq 0 && ! tail -n 1 build/cases/signoff.txt | grep -Eq '^SIGNOFF (FAIL|ERROR)'

check:
	@mkdir -p build; echo "stage,seconds" > $(TIMES)
	$(call stage,test,$(MAKE) --no-print-directory test)
	$(call stage,switch views extract,$(MAKE) --no-print-directory switch views extract)
	$(call stage,cases,$(MAKE) --no-print-directory cases)
	$(call stage,size,$(MAKE) --no-print-directory size-check)
	$(call stage,char,$(MAKE) --no-print-directory char)
	$(call stage,block,$(MAKE) --no-print-directory block)
	$(call stage,gls,$(MAKE) --no-print-directory gls)
	$(call stage,signoff,$(SIGNOFF) run $(CONFIG) > build/signoff.txt 2>&1; cat build/signoff.txt; \
		tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)')
	@echo "== signoff/pending"; grep -E '^[a-z]' signoff/pending || true
	@echo "== stage times"; cat $(TIMES)

clean:
	rm -rf build
