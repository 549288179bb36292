PYTHON ?= build/venv/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/durabandgap.toml
CELLS := dbg_core dbg_amp dbg_startup dbg_bias dbg_ready
NETLISTS := $(CELLS:%=build/netlist/%.spice)

CORNER ?= typ
corner_name = $(or $(filter typ slow_cold fast_hot,$(CORNER)),$(if $(filter tt,$(CORNER)),typ),$(if $(filter ss,$(CORNER)),slow_cold),$(if $(filter ff,$(CORNER)),fast_hot),$(error unknown CORNER $(CORNER): use typ, slow_cold, fast_hot, tt, ss or ff))
vdd_at = $(if $(VDD),--at vdd=$(VDD))

.PHONY: all netlist venv tc mc psrr line startup stab noise idd vref layout lvs pex rules probes model model-records model-grid model-mc model-crossings schematics datasheet test signoff clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^.subckt $*' $@ || { echo "netlist of $* not written, see build/netlist/$*.log"; exit 1; }

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

tc psrr line startup stab noise idd vref: netlist venv layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(corner_name) $(vdd_at)

mc: netlist venv
	$(SIGNOFF) sim $(CONFIG) vref --corner typ --schematic --samples 50

layout: build/netlist/dbg_core.spice
	@test -x "$(PYTHON_EXE)" || { echo "make layout: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	@mkdir -p build/layout
	rm -f build/layout/dbg_core_magic.gds build/layout/dbg_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dbg_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/dbg_core_magic.gds || { echo "make layout: Magic wrote no GDS, see build/layout/magic.log"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/dbg_core_magic.gds build/layout/dbg_core.gds

lvs: layout
	$(SIGNOFF) run signoff/dbg_core.toml --only lvs

pex: layout
	$(SIGNOFF) extract signoff/dbg_core.toml dbg_core

rules: layout
	$(PYTHON_EXE) layout/rules.py build/layout/dbg_core.gds --top dbg_core

# the core with ammeters in its mirror devices, for the copies design run
probes: build/netlist/dbg_core.spice venv
	$(PYTHON) bench/design/ammeters.py build/netlist/dbg_core.spice build/design/dbg_core_probe.spice

model: netlist venv layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(corner_name)

model-records: model-grid model-mc model-crossings

model-grid: netlist venv
	$(PYTHON) -m durabandgap.model grid --corner $(corner_name) --out build/model

model-mc: netlist venv
	$(PYTHON) -m durabandgap.model mc --samples 1000 --seed 1 --out build/model

model-crossings: netlist venv
	$(PYTHON) -m durabandgap.model crossings --out build/model

SCHEMATIC_PNGS := $(CELLS:%=doc/%_schematic.png)

schematics: $(SCHEMATIC_PNGS)

$(SCHEMATIC_PNGS) &: doc/schematic_png.sh $(CELLS:%=xschem/%.sch) xschem/xschemrc
	sh doc/schematic_png.sh

datasheet: venv
	$(PYTHON) -m durabandgap.datasheet $(if $(RUN),--run $(RUN))

signoff: netlist venv layout
	@for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
		$(SIGNOFF) run $$config || exit 1; done

test: netlist venv
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	$(MAKE) --no-print-directory signoff
	$(PYTHON_EXE) layout/rules.py build/layout/dbg_core.gds --top dbg_core
	@echo "open rows (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build
