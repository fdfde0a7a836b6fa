PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/vga.toml
CORNER ?= tt

.PHONY: venv test gain sim signoff crossings layout plots datasheet clean

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q

# The gain curve at one corner
gain: venv layout
	signoff sim $(CONFIG) gain --corner $(CORNER) --samples 0

# Any bench at one corner: make sim BENCH=response CORNER=ss_1v62_0c
sim: venv layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: venv layout
	signoff run $(CONFIG)

# Drawn blocks: one Magic Tcl script per cell writes build/gds/CELL.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := vga_ctrl vga_stage

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	cd build/gds && $(MAGIC) $(CURDIR)/$< </dev/null > $*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	test -s $@

# A PNG of each drawn cell whose GDS is built, in doc/
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
plots:
	for cell in $(DRAWN); do \
	  if [ -s build/gds/$$cell.gds ]; then $(KLAYOUT_PYTHON) layout/png.py $$cell || exit 1; fi; \
	done

# Datasheet curves and the table of figures, from signoff sim runs at the five corners.
# The model's ramp comes from model-ramp; the script fails if its record is missing.
datasheet: $(VENV)/.plot layout plots model-ramp
	$(VENV)/bin/python doc/datasheet_plots.py

$(VENV)/.plot: $(VENV)/.done
	$(VENV)/bin/pip install --quiet -e '.[test,plot]'
	touch $@

# Shortest benches at the crossings beyond the five corners, by hand
CROSSINGS := x_ss_lowrc_1v62_0c x_ff_highrc_1v98_70c x_ff_1v62_70c x_ss_highrc_1v98_0c
crossings: venv layout
	for corner in $(CROSSINGS); do \
	  for bench in gain hd3 response cmfb ctrl_block ctrlamp startup; do \
	    signoff sim crossings/vga_crossings.toml $$bench --corner $$corner --samples 0 | head -n 1; \
	  done; \
	done

clean:
	rm -rf build
