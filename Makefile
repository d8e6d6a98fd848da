PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIZING := design/sr_tia.yaml
VENV := .venv
PY := $(VENV)/bin/python
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

NILTRA := $(wildcard niltra/*.py niltra/layout/*.py niltra/templates/*.j2)
GDS := build/gds/sr_cell.gds
NETLISTS := $(addprefix build/cells/,sr_cell.spice tia_core.spice cap_array.spice clockgen.spice pretune.spice sr_tia.spice)
TEMPLATES := build/layout/sg13g2_templates.yaml

.PHONY: signoff build test tables compare-block deps clean

signoff: build
	signoff run signoff/sr_tia.toml

build: $(NETLISTS) $(GDS) $(TEMPLATES)

test: $(VENV)/ready
	$(PY) -m pytest -q tests

tables: $(VENV)/ready
	$(PY) -m niltra triode $(SIZING)
	$(PY) -m niltra hbt $(SIZING)
	$(PY) -m niltra pretune $(SIZING)
	$(PY) -m niltra pretune $(SIZING) --lock
	$(PY) -m niltra hold $(SIZING) --divide 64,40
	$(PY) -m niltra sidelobes --sizing $(SIZING) --divide 64,40
	$(PY) -m niltra paper
	$(PY) -m niltra compare $(SIZING)
	$(PY) -m niltra compare design/sr_tia_1k.yaml

# predictions beside the ac and lock figures of the last sign-off run
compare-block: $(VENV)/ready
	$(PY) -m niltra compare $(SIZING) --block

deps:
	bash .ci/install

$(VENV)/ready: requirements.txt | deps
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(NETLISTS) &: $(SIZING) $(NILTRA) | $(VENV)/ready
	$(PY) -m niltra render $(SIZING) build/cells

build/layout/devices.json: $(SIZING) layout/tech/sg13g2.yaml $(NILTRA) | $(VENV)/ready
	$(PY) -m niltra devices $(SIZING) $@

build/layout/devices.gds $(TEMPLATES) &: build/layout/devices.json layout/pcell_templates.py
	klayout -zz -r layout/pcell_templates.py -rd devices=$< \
	    -rd gds=build/layout/devices.gds -rd templates=$(TEMPLATES)

$(GDS): $(SIZING) $(TEMPLATES) build/layout/devices.gds layout/tech/sg13g2.yaml $(NILTRA) | $(VENV)/ready
	mkdir -p $(dir $@)
	$(PY) -m niltra layout $(SIZING) --templates $(TEMPLATES) --devices build/layout/devices.gds $@

clean:
	rm -rf build
