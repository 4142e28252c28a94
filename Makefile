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

# Drawn cells as the models configuration simulates them: the sign-off tool's extraction with each transistor's
# fingers joined, which cuts the device count of the drawn cells by three.
MERGED := $(addprefix build/merged/,$(addsuffix .spice,$(LAYOUTS)))

.PHONY: merged
merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds build/netlist/%.spice layout/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# whole modulator at typical, with a spectrum plot
.PHONY: sim
sim: netlists merged
	python3 benches/sim.py --corner tt

.PHONY: pytest
pytest:
	python3 -m pytest -q tests

# what CI runs: every configuration in signoff/, all of them even when one fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test
test: netlists layout merged pytest
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

.PHONY: clean
clean:
	rm -rf build

# long records and special starts, each recorded under doc/runs/ with its spectrum
.PHONY: longrun overload latestart
longrun: netlists merged
	python3 benches/sim.py --corner $(CORNER) --name longrun_$(CORNER) --dbfs -3 --start 0.5e-6 --frames 600 \
		--stop 4.52e-6 --reltol 1e-4 --record doc/runs

# +3 dBFS for 0.2 us, then -6 dBFS; figures over the last 1 us, which starts after the slowest watchdog trip
# (200 frames), its clear and the loop's settling
overload: netlists merged
	python3 benches/sim.py --corner ss_cold --name overload_ss_cold --burst-dbfs 3 --burst-start 0.6e-6 \
		--burst-length 0.2e-6 --start 2.7e-6 --stop 3.72e-6 --record doc/runs

# clock 1 us after the supply
latestart: netlists merged
	python3 benches/sim.py --corner $(CORNER) --name latestart_$(CORNER) --clock-delay 1.05e-6 --start 1.6e-6 \
		--stop 2.62e-6 --record doc/runs

# block fixtures at one corner, recorded in doc/fixtures/
CORNER ?= tt
.PHONY: fixtures
fixtures: netlists
	python3 benches/fixtures.py --corner $(CORNER)

# each block's shortest bench at the crossed corners, recorded in doc/crossed_corners.md
.PHONY: crossed
crossed: netlists merged
	python3 benches/crossed.py
