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

.PHONY: views switch extract cells update-views drc lvs test check clean

views:
	$(PYTHON) -m cemgen.views $(SPECS)

switch:
	$(PYTHON) -m cemgen.switch $(SPECS)

extract: views
	$(SIGNOFF) extract $(CONFIG) $(NAMES)

# extract and char join here as they are built; Verilog is written with the views for now
cells: views switch extract

# the checker judges the cells before their views are committed
update-views: switch views
	mkdir -p lef verilog
	cp build/views/lef/*.lef lef/
	cp build/views/verilog/*.v verilog/

drc:
	$(SIGNOFF) run $(CONFIG) --only drc

lvs:
	$(SIGNOFF) run $(CONFIG) --only lvs

test:
	$(PYTHON) -m pytest -q tests

check:
	@mkdir -p build; echo "stage,seconds" > $(TIMES)
	$(call stage,test,$(MAKE) --no-print-directory test)
	$(call stage,cells,$(MAKE) --no-print-directory cells)
	$(call stage,signoff,$(SIGNOFF) run $(CONFIG) > build/signoff.txt 2>&1; cat build/signoff.txt; \
		tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)')
	@echo "== signoff/pending"; grep -E '^[a-z]' signoff/pending || true
	@echo "== stage times"; cat $(TIMES)

clean:
	rm -rf build
