PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/vga.toml
CORNER ?= tt

.PHONY: venv test gain sim signoff clean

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

clean:
	rm -rf build
