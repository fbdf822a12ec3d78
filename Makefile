CONFIG  := signoff/hipspan.toml
CORNER  ?= tt
PYTHON  ?= python3
export PDK_ROOT ?= /opt/pdk

# drawn in this order, each by layout/CELL.tcl where it exists, so that hs_ring finds its subcells
LAYOUT_CELLS := hs_delay_cell hs_mux hs_ring
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup cosim layout loop loop_n8 test signoff line stdc window model mux_path injection logic reset lint synth plots clean tail_spread

all: cosim

# packages from the registries; ngspice, Verilator, Icarus, Yosys and signoff come with the machine
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends make g++ >/dev/null
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest cocotb
	for tool in ngspice verilator iverilog yosys signoff; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

cosim:
	$(MAKE) -C rtl cosim

layout:
	mkdir -p build/layout
	for cell in $(LAYOUT_CELLS); do \
		if [ -f layout/$$cell.tcl ]; then rm -f build/layout/$$cell.gds; $(MAGIC) layout/$$cell.tcl </dev/null || exit 1; \
		test -f build/layout/$$cell.gds || { echo "layout/$$cell.tcl wrote no build/layout/$$cell.gds"; exit 1; }; fi; \
	done

# the main job: the transistor loop at one corner with both mismatch samples
loop: cosim layout
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the same at N = 8 (400 MHz), outside CI; its figures are recorded in the README
loop_n8: cosim layout
	HIPSPAN_N=8 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop_n8

line stdc window model mux_path injection: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic reset:
	signoff sim $(CONFIG) $@

# dc spread of the tail current over fixed seeds, with the mean and sigma of every figure
TAIL_SAMPLES ?= 24
JOBS ?= 2
tail_spread: layout
	signoff sim $(CONFIG) tail --corner $(CORNER) --samples $(TAIL_SAMPLES) -j $(JOBS) --out build/signoff/tail_spread
	$(PYTHON) -m hipspan.spread build/signoff/tail_spread/spec/tail

lint synth:
	$(MAKE) -C rtl $@

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	signoff run $(CONFIG)

plots:
	$(PYTHON) doc/plots/make_plots.py --line build/signoff/hipspan.sim.line/spec/line/* --trace $(TRACE)

clean:
	$(MAKE) -C rtl clean
	rm -rf build
