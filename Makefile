# One target a view. Everything lands under build/.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := comparator16_latch comparator16_input_pair
SIZES := spec/comparator16_cells.toml

.PHONY: all netlist layout tables test signoff study recovery clean
.SECONDARY:

all: netlist layout tables

RENDERED := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/layout/%_params.tcl)

netlist: $(RENDERED)

$(RENDERED) &: $(SIZES) templates/*.j2 arnos/cells.py
	arnos cells $(SIZES)

layout: $(CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl build/layout/%_params.tcl
	cd build/layout && $(MAGIC) ../../layout/$*.tcl < /dev/null > $*.magic.log 2>&1 || (tail -30 $*.magic.log; exit 1)
	test -s $@

tables: build/gmid/pelgrom.csv

build/gmid/pelgrom.csv: arnos/kit.py arnos/gmid.py arnos/pelgrom.py templates/tables/*.j2
	arnos tables

test:
	python3 -m pytest -q tests

# every candidate at every corner, about 20 minutes on 8 cores; not part of CI
study:
	arnos study --table doc/preamp_study_figures.md

# the first cycles of a conversion at every corner, about an hour on 8 cores; not part of CI
recovery: tables
	arnos recovery --table doc/preamp_recovery_figures.md

signoff: all
	signoff run signoff/comparator16.toml

clean:
	rm -rf build
