PYTHON ?= python3
SIZING ?= designs/adc10/sizing.toml
VENV := .venv
HDL_VENV := .venv-hdl21
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all requirements tables guess views netlist layout signoff test clean

all: requirements tables guess signoff

# VENVS
$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test,tables,sizer]"
	touch $@

$(HDL_VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(HDL_VENV)
	$(HDL_VENV)/bin/pip install -q -e ".[hdl]"
	touch $@

# REQUIREMENTS
SPECS := $(wildcard specs/*.toml)

requirements: $(patsubst specs/%.toml,build/requirements/%.toml,$(SPECS))

build/requirements/%.toml: specs/%.toml bakgain/requirements.py bakgain/__main__.py
	$(PYTHON) -m bakgain requirements $< --output $@

# TABLES
tables: build/gmid/ready

build/gmid/ready: $(wildcard bakgain/gmid/*.py) bakgain/spice.py bakgain/__main__.py signoff/mdac.limits.toml $(VENV)/ready
	$(VENV)/bin/python -m bakgain tables --output build/gmid
	touch $@

# FIRST GUESS
guess: $(patsubst specs/%.toml,build/sizer/%/first_guess.toml,$(SPECS))

build/sizer/%/first_guess.toml: specs/%.toml $(wildcard bakgain/sizing/*.py) $(wildcard bakgain/benches/*.py) bakgain/netlist.py bakgain/layout/tech.py bakgain/layout/pattern.py bakgain/requirements.py bakgain/__main__.py signoff/mdac.limits.toml build/gmid/ready
	$(VENV)/bin/python -m bakgain guess $< --output $@

# VIEWS
netlist: build/cells/ota.spice build/cells/mdac.spice

build/cells/ota.spice: $(SIZING) bakgain/sizing/__init__.py bakgain/layout/pattern.py bakgain/circuits/ota.py $(HDL_VENV)/ready
	$(HDL_VENV)/bin/python -m bakgain.circuits.ota $(SIZING) $@

build/cells/mdac.spice: $(SIZING) bakgain/sizing/__init__.py bakgain/layout/pattern.py bakgain/circuits/mdac.py bakgain/circuits/ota.py $(HDL_VENV)/ready
	$(HDL_VENV)/bin/python -m bakgain.circuits.mdac $(SIZING) $@

layout: build/gds/ota.gds build/gds/mdac.gds

build/gds/ota.gds: build/cells/ota.spice $(SIZING) bakgain/sizing/__init__.py $(wildcard bakgain/layout/*.py) bakgain/netlist.py
	# The kit's PCell library writes and deletes a fixed file in the temp folder, so two KLayout
	# runs at once (signoff builds its fault copies in parallel) break each other. Each run gets its own.
	temporary=$$(mktemp -d) && \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$temporary klayout -zz -r bakgain/layout/ota.py \
		-rd sizing=$(SIZING) -rd netlist=build/cells/ota.spice -rd output=$@; \
	status=$$?; rm -rf "$$temporary"; exit $$status

build/gds/mdac.gds: build/cells/mdac.spice build/cells/ota.spice $(SIZING) bakgain/sizing/__init__.py $(wildcard bakgain/layout/*.py) bakgain/netlist.py
	temporary=$$(mktemp -d) && \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$temporary klayout -zz -r bakgain/layout/mdac.py \
		-rd sizing=$(SIZING) -rd netlist=build/cells/mdac.spice -rd ota_netlist=build/cells/ota.spice -rd output=$@; \
	status=$$?; rm -rf "$$temporary"; exit $$status

views: netlist layout

# SIGN-OFF
signoff: views $(VENV)/ready
	signoff run signoff/mdac.toml

# TESTS
test: views tables $(VENV)/ready
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
