PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/vga.toml
CORNER ?= tt

.PHONY: venv test gain sim ctrl signoff crossings law-range layout plots datasheet clean

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q

# The gain curve at one corner, and its PNG with the fitted line
gain: $(VENV)/.plot layout
	signoff sim $(CONFIG) gain --corner $(CORNER) --samples 0
	$(VENV)/bin/python -m vgameas.gain_plot build/signoff/vga.sim.gain/spec/gain/$(CORNER) build/gain_$(CORNER).png --label $(CORNER)

# Any bench at one corner: make sim BENCH=response CORNER=ss_1v62_0c
sim: venv layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# The controller's benches, then its co-simulation with the amplifier at one corner
ctrl: venv layout
	signoff sim $(CONFIG) ctrl_tb ctrl_reset ctrl_flow --corner tt
	signoff sim $(CONFIG) testmode_logic --corner $(CORNER)

signoff: venv layout
	signoff run $(CONFIG)

# Drawn blocks: one Magic Tcl script per cell writes build/gds/CELL.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := vga_ctrl vga_stage vga_ref

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/lib.tcl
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
# DATASHEET_JOBS=N in the environment runs N simulations at once (every core by default).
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

# The law bench at the five corners and the six crossings, from which the law rows are bounded
LAW_RANGE := tt ss_1v62_0c ss_1v62_70c ff_1v98_0c ff_1v98_70c $(CROSSINGS) x_sf_1v62_0c x_fs_1v98_70c
law-range: venv layout
	for corner in $(LAW_RANGE); do \
	  signoff sim crossings/vga_crossings.toml law --corner $$corner --samples 0 | head -n 1; \
	done

clean:
	rm -rf build

# MODEL
# Records too long for transistors, on the model at tt with the constants that the model bench
# takes from the blocks alone at tt. The bench's run folder holds its model card.
MODEL_RUN := build/signoff/vga.sim.model/spec/model/tt
ECHOES := 6 14 22 30 38 46 54 62 70 78 86 94   # echo centres in us, as model/ramp.sp places them

.PHONY: model-card model-ramp model-linearity

model-card: venv layout
	signoff sim $(CONFIG) model --corner tt --samples 0
	mkdir -p build/model
	cp $(MODEL_RUN)/vga_model.sp build/model/vga_model.sp
	openvaf model/vga.va -o build/model/vga.osdi

model-ramp: model-card
	rm -f build/model/ramp.txt build/model/ramp_source.txt
	cd build/model && ngspice -b $(CURDIR)/model/ramp.sp > ramp.log 2>&1 && ! grep -qi '^error' ramp.log || { tail -n 20 $(CURDIR)/build/model/ramp.log; exit 1; }
	$(VENV)/bin/python -m vgameas.records ramp build/model --echoes $(ECHOES)

model-linearity: model-card
	rm -f build/model/linearity.txt
	cd build/model && ngspice -b $(CURDIR)/model/linearity.sp > linearity.log 2>&1 && ! grep -qi '^error' linearity.log || { tail -n 20 $(CURDIR)/build/model/linearity.log; exit 1; }
	$(VENV)/bin/python -m vgameas.records linearity build/model
