PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/vga.toml
CORNER ?= tt

.PHONY: venv test gain sim signoff crossings clean

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q

# The gain curve at one corner
gain: venv
	signoff sim $(CONFIG) gain --corner $(CORNER) --samples 0

# Any bench at one corner: make sim BENCH=response CORNER=ss_1v62_0c
sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: venv
	signoff run $(CONFIG)

# Shortest benches at the crossings beyond the five corners, by hand
CROSSINGS := x_ss_lowrc_1v62_0c x_ff_highrc_1v98_70c x_ff_1v62_70c x_ss_highrc_1v98_0c
crossings: venv
	for corner in $(CROSSINGS); do \
	  for bench in gain hd3 response cmfb ctrl_block startup; do \
	    signoff sim crossings/vga_crossings.toml $$bench --corner $$corner --samples 0 | head -n 1; \
	  done; \
	done

clean:
	rm -rf build
