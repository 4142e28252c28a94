# IF bandpass delta-sigma modulator

XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := npf_input ota npf_second comparator clkgen
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: netlists
netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) $*.sch
	@test -s $@

# whole modulator at typical, with a spectrum plot
.PHONY: sim
sim: netlists
	python3 benches/sim.py --corner tt

.PHONY: pytest
pytest:
	python3 -m pytest -q tests

# what CI runs
.PHONY: test
test: netlists pytest
	signoff run signoff/ifdsm.toml

.PHONY: clean
clean:
	rm -rf build

# block fixtures at one corner, recorded in doc/fixtures/
CORNER ?= tt
.PHONY: fixtures
fixtures: netlists
	python3 benches/fixtures.py --corner $(CORNER)
