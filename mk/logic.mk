# idac_digital synthesis and co-simulation build

PDK_ROOT ?= /opt/pdk
LOGIC_BUILD := build/logic
LOGIC_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY := $(LOGIC_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELL_MODELS := $(LOGIC_STDCELL)/verilog/sg13g2_stdcell.v $(LOGIC_STDCELL)/verilog/sg13g2_udp.v

LOGIC_NETLIST := $(LOGIC_BUILD)/idac_digital_syn.v
LOGIC_VVP := $(LOGIC_BUILD)/idac_digital.vvp

.PHONY: logic logic-bench logic-reset flow logic-clean

logic: $(LOGIC_NETLIST) $(LOGIC_VVP)

# Synthesise onto the kit's cells
$(LOGIC_NETLIST): logic/idac_digital.sv logic/synth.tcl $(LOGIC_LIBERTY)
	@mkdir -p $(LOGIC_BUILD)
	PDK_ROOT=$(PDK_ROOT) LOGIC_BUILD=$(LOGIC_BUILD) yosys -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl
	@grep -A14 'cells$$' $(LOGIC_BUILD)/idac_digital_stat.txt

# Compile the netlist and its wrapper for d_cosim
# The wrapper comes first so that its timescale also covers the netlist. The
# kit's models make Icarus print a "sorry" for every ifnone edge path, so the
# log keeps them and only real errors stop the build.
$(LOGIC_VVP): logic/idac_digital_cosim.sv $(LOGIC_NETLIST) $(LOGIC_CELL_MODELS)
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -s idac_digital_cosim -o $@ logic/idac_digital_cosim.sv $(LOGIC_NETLIST) $(LOGIC_CELL_MODELS) 2> $(LOGIC_BUILD)/iverilog.log || { cat $(LOGIC_BUILD)/iverilog.log; rm -f $@; exit 1; }
	@! grep -v 'sorry: ifnone with an edge-sensitive path' $(LOGIC_BUILD)/iverilog.log | grep . || { rm -f $@; exit 1; }

# Compare the RTL and the netlist with the reference model
logic-bench: $(LOGIC_NETLIST)
	PDK_ROOT=$(PDK_ROOT) LOGIC_BUILD=$(LOGIC_BUILD) logic/run_icarus.sh bench

# Look for unknown outputs after reset on the netlist
logic-reset: $(LOGIC_NETLIST)
	PDK_ROOT=$(PDK_ROOT) LOGIC_BUILD=$(LOGIC_BUILD) logic/run_icarus.sh reset

# Place and route through the stock OpenROAD flow
flow:
	PDK_ROOT=$(PDK_ROOT) NUM_CORES=2 flow/run.sh

logic-clean:
	rm -rf $(LOGIC_BUILD)
