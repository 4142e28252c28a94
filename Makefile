# IF bandpass delta-sigma modulator

XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := npf_input ota npf_second comparator clkgen sequencer
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: netlists
netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) $*.sch
	@test -s $@

# drawn cells, Magic Tcl run in build/layout
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := npf_input ota

.PHONY: layout
layout: $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUTS)))

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null
	@test -s $@
	$(PYTHON_EXE) layout/gds_markers.py $@

# whole modulator at typical, with a spectrum plot
.PHONY: sim
sim: netlists
	python3 benches/sim.py --corner tt

.PHONY: pytest
pytest:
	python3 -m pytest -q tests

# what CI runs: every configuration in signoff/, all of them even when one fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test
test: netlists layout pytest
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

.PHONY: clean
clean:
	rm -rf build

# block fixtures at one corner, recorded in doc/fixtures/
CORNER ?= tt
.PHONY: fixtures
fixtures: netlists
	python3 benches/fixtures.py --corner $(CORNER)
