ROOT        := $(abspath $(CURDIR)/..)
BUILD       := $(ROOT)/build/cosim
OBJ         := $(BUILD)/obj
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/src)

VERILATOR   ?= verilator
YOSYS       ?= yosys
JOBS        ?= 2

SOURCES     := $(CURDIR)/hs_filter.sv $(CURDIR)/hs_filter_cosim.sv
MODULES     := hs_filter hs_regs hs_band_search hs_gain_cal hs_lock_detect hs_sequencer
LOGIC       := $(MODULES:%=$(CURDIR)/%.sv) $(CURDIR)/hs_logic.sv
COSIM       := $(BUILD)/hs_filter_cosim.so
LOGIC_BENCH := $(ROOT)/benches/cosim/hs_logic_preset.sv $(ROOT)/benches/cosim/hs_logic_cosim.sv
LOGIC_COSIM := $(BUILD)/hs_logic_cosim.so
LOGIC_OBJ   := $(BUILD)/logic_obj

.PHONY: all cosim lint synth timing clean

all: cosim

cosim: $(COSIM) $(LOGIC_COSIM)

# same steps as ngspice's vlnggen script, which cannot name the library after
# a .sv source
$(COSIM): $(SOURCES) $(BUILD)/verilator_shim.cpp
	rm -rf $(OBJ)
	$(VERILATOR) --cc --Mdir $(OBJ) --prefix Vlng --top-module hs_filter_cosim $(SOURCES)
	echo "/* generated */" > $(OBJ)/inouts.h
	sed -n 's/^ *VL_IN\([0-9]*\)(&\([A-Za-z0-9_]*\),\([0-9]*\),\([0-9]*\));.*/VL_DATA(\1,\2,\3,\4)/p' \
		$(OBJ)/Vlng.h > $(OBJ)/inputs.h
	sed -n 's/^ *VL_OUT\([0-9]*\)(&\([A-Za-z0-9_]*\),\([0-9]*\),\([0-9]*\));.*/VL_DATA(\1,\2,\3,\4)/p' \
		$(OBJ)/Vlng.h > $(OBJ)/outputs.h
	test "$$(wc -l < $(OBJ)/inputs.h)" -eq 1 && test "$$(wc -l < $(OBJ)/outputs.h)" -eq 1
	$(VERILATOR) --cc --build --exe -j $(JOBS) --Mdir $(OBJ) --prefix Vlng --top-module hs_filter_cosim \
		-CFLAGS -fpic -CFLAGS -I$(NGSPICE_SRC) \
		$(NGSPICE_SRC)/verilator_main.cpp $(BUILD)/verilator_shim.cpp $(SOURCES)
	g++ -shared $(OBJ)/verilator_shim.o $(OBJ)/verilated.o $(OBJ)/verilated_threads.o \
		$(OBJ)/Vlng__ALL.a -pthread -lpthread -o $@

# the loop bench's logic, entered at pull-in through its registers by a bench-only wrapper
$(LOGIC_COSIM): $(LOGIC) $(LOGIC_BENCH) $(BUILD)/verilator_shim.cpp
	rm -rf $(LOGIC_OBJ)
	$(VERILATOR) --cc --Mdir $(LOGIC_OBJ) --prefix Vlng --top-module hs_logic_cosim $(LOGIC) $(LOGIC_BENCH)
	echo "/* generated */" > $(LOGIC_OBJ)/inouts.h
	sed -n 's/^ *VL_IN\([0-9]*\)(&\([A-Za-z0-9_]*\),\([0-9]*\),\([0-9]*\));.*/VL_DATA(\1,\2,\3,\4)/p' \
		$(LOGIC_OBJ)/Vlng.h > $(LOGIC_OBJ)/inputs.h
	sed -n 's/^ *VL_OUT\([0-9]*\)(&\([A-Za-z0-9_]*\),\([0-9]*\),\([0-9]*\));.*/VL_DATA(\1,\2,\3,\4)/p' \
		$(LOGIC_OBJ)/Vlng.h > $(LOGIC_OBJ)/outputs.h
	test "$$(wc -l < $(LOGIC_OBJ)/inputs.h)" -eq 1 && test "$$(wc -l < $(LOGIC_OBJ)/outputs.h)" -eq 1
	$(VERILATOR) --cc --build --exe -j $(JOBS) --Mdir $(LOGIC_OBJ) --prefix Vlng --top-module hs_logic_cosim \
		-CFLAGS -fpic -CFLAGS -I$(NGSPICE_SRC) \
		$(NGSPICE_SRC)/verilator_main.cpp $(BUILD)/verilator_shim.cpp $(LOGIC) $(LOGIC_BENCH)
	g++ -shared $(LOGIC_OBJ)/verilator_shim.o $(LOGIC_OBJ)/verilated.o $(LOGIC_OBJ)/verilated_threads.o \
		$(LOGIC_OBJ)/Vlng__ALL.a -pthread -lpthread -o $@

# The stock shim builds its bit masks from an int, so input bits above 31
# (clk and everything after it) land on the wrong bit. The masks are widened
# to 64 bits, and the Verilator context is kept alive for the whole run
# instead of being freed when setup returns.
$(BUILD)/verilator_shim.cpp: $(NGSPICE_SRC)/verilator_shim.cpp
	mkdir -p $(BUILD)
	sed -e 's/(1 << /(1ULL << /g' \
		-e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
		-e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
		$< > $@.tmp
	! grep -q -e '(1 << ' -e 'unique_ptr<VerilatedContext>' -e 'contextp.get()' $@.tmp
	mv $@.tmp $@

lint:
	for module in $(MODULES); do \
		$(VERILATOR) --lint-only -Wall --top-module $$module $(CURDIR)/$$module.sv || exit 1; \
	done
	$(VERILATOR) --lint-only -Wall --top-module hs_filter_cosim $(SOURCES)
	$(VERILATOR) --lint-only -Wall --top-module hs_logic $(LOGIC)
	$(VERILATOR) --lint-only -Wall --top-module hs_logic_cosim $(LOGIC) $(LOGIC_BENCH)

# a latch anywhere fails the run
synth:
	mkdir -p $(ROOT)/build/synth
	$(YOSYS) -q -l $(ROOT)/build/synth/hs_logic.log -p "read_slang $(LOGIC); synth -top hs_logic -flatten; \
		check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
		tee -o $(ROOT)/build/synth/hs_logic.stat stat"
	grep -q "cells" $(ROOT)/build/synth/hs_logic.stat

clean:
	rm -rf $(BUILD)

# longest setup path of one synthesis with the kit's ss library, a check for the filter's timing
# before the stock flow exists
LIBERTY     ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
TIMING      := $(ROOT)/build/timing

timing:
	mkdir -p $(TIMING)
	$(YOSYS) -q -l $(TIMING)/synth.log -p "read_slang $(LOGIC); synth -top hs_logic -flatten; \
		dfflibmap -liberty $(LIBERTY); abc -D 8000 -script $(CURDIR)/timing.abc -liberty $(LIBERTY) -dont_use "*lpflow*" -dont_use "*probe*"; opt_clean; \
		setundef -zero; hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		opt_clean; autoname t:sky130_fd_sc_hd__df*; stat -liberty $(LIBERTY); write_verilog -noattr $(TIMING)/hs_logic.v"
	LIBERTY=$(LIBERTY) NETLIST=$(TIMING)/hs_logic.v sta -no_init -exit $(CURDIR)/timing.tcl | tee $(TIMING)/setup_ss.rpt
	grep -q "slack" $(TIMING)/setup_ss.rpt
