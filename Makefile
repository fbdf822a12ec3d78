CONFIG  := signoff/hipspan.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all cosim loop test signoff line stdc window plots clean

all: cosim

cosim:
	$(MAKE) -C rtl cosim

# the main job: the transistor loop at one corner with both mismatch samples
loop: cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

line stdc window:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

plots:
	$(PYTHON) doc/plots/make_plots.py --line build/signoff/hipspan.sim.line/spec/line/* --trace $(TRACE)

clean:
	$(MAKE) -C rtl clean
	rm -rf build
