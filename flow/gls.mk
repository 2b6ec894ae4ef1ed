# GATE-LEVEL SIMULATION of rf4x4, function only (flow/tb_rf4x4.v)
# make gls: routed netlist; make gls-synth: synthesised netlist. Neither builds the netlist.
IVERILOG ?= iverilog
VVP      ?= vvp
GLS_SEED ?= 1
GLS_DIR  := build/block/gls
GLS_KIT  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
GLS_LIB  := $(sort $(wildcard verilog/cem_*.v)) $(GLS_KIT)/sg13g2_stdcell.v $(GLS_KIT)/sg13g2_udp.v

# Icarus cannot use the kit's ifnone edge paths and says so once per path; they carry zero delays
# and are not simulated without -gspecify, so the log keeps them and the screen shows the rest.
# gls_run NAME NETLIST
gls_run = $(if $(PDK_ROOT),,$(error PDK_ROOT is not set))@mkdir -p $(GLS_DIR); \
	$(IVERILOG) -g2012 -o $(GLS_DIR)/$(1).vvp flow/tb_rf4x4.v $(2) $(GLS_LIB) > $(GLS_DIR)/$(1).iverilog.log 2>&1 \
		|| { cat $(GLS_DIR)/$(1).iverilog.log; exit 1; }; \
	grep -v 'sorry: ifnone with an edge-sensitive path' $(GLS_DIR)/$(1).iverilog.log || true; \
	$(VVP) -n -l $(GLS_DIR)/$(1).log $(GLS_DIR)/$(1).vvp +seed=$(GLS_SEED)

.PHONY: gls gls-synth

gls: build/block/rf4x4_routed.v
	$(call gls_run,routed,$<)

gls-synth: build/block/rf4x4.v
	$(call gls_run,synth,$<)
