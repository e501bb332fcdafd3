VENV ?= .venv
BASE_PYTHON ?= /usr/bin/python3
PYTHON = $(VENV)/bin/python
ENVIRONMENT = $(VENV)/installed
export PATH := $(abspath $(VENV))/bin:$(PATH)

PRIMITIVES = cdac_test cdac_radix nmos_pair_interdigitated pmos_pair_centroid pmos_mirror nmos_pair_guarded shielded_route
LOGIC = inv nand2 dff cgff
REGISTERS = plain gated
GDS = $(PRIMITIVES:%=build/gds/%.gds) $(LOGIC:%=build/gds/%.gds) $(REGISTERS:%=build/gds/sar_register_%.gds) \
	build/gds/cdac_array.gds build/gds/sample_dac.gds
GENERATED = build/generated/weights.toml build/generated/cdac_test.spice build/generated/cdac_radix.spice \
	build/generated/cdac_array.spice \
	$(REGISTERS:%=build/generated/sar_register_%.spice)
LIBRARY = $(wildcard awatile/*.py)

.PHONY: all environment test unit signoff signoff-primitives signoff-sar-adc clean

all: $(GENERATED) $(GDS)

environment: $(ENVIRONMENT)

# made again from scratch when the requirements change, so that a dropped package cannot linger
$(ENVIRONMENT): requirements.txt pyproject.toml
	$(BASE_PYTHON) -m venv --clear $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-deps --no-build-isolation -e .
	touch $@

build/generated/weights.toml: sar_adc/weights.py $(ENVIRONMENT)
	@mkdir -p $(dir $@)
	$(PYTHON) sar_adc/weights.py --write $@

build/generated/cdac_test.spice build/generated/cdac_radix.spice: build/generated/%.spice: primitives/%.toml schematic/cdac.py \
		awatile/capacitor_array.py awatile/tables.py $(ENVIRONMENT)
	@mkdir -p $(dir $@)
	$(PYTHON) schematic/cdac.py $* primitives/$*.toml $@

build/generated/cdac_array.spice: schematic/cdac.py sar_adc/weights.toml awatile/capacitor_array.py awatile/tables.py $(ENVIRONMENT)
	@mkdir -p $(dir $@)
	$(PYTHON) schematic/cdac.py cdac_array sar_adc/weights.toml $@

build/generated/sar_register_%.spice: schematic/sar_register.py $(ENVIRONMENT)
	@mkdir -p $(dir $@)
	$(PYTHON) schematic/sar_register.py sar_register_$* $@

build/gds/%.gds: primitives/%.py $(LIBRARY) $(ENVIRONMENT)
	$(PYTHON) primitives/$*.py $@

build/gds/cdac_test.gds: primitives/cdac_test.toml

build/gds/cdac_radix.gds: primitives/cdac_radix.toml

$(LOGIC:%=build/gds/%.gds): build/gds/%.gds: primitives/logic_cell.py $(LIBRARY) $(ENVIRONMENT)
	$(PYTHON) primitives/logic_cell.py $* $@

$(REGISTERS:%=build/gds/sar_register_%.gds): build/gds/sar_register_%.gds: primitives/sar_register.py $(LIBRARY) $(ENVIRONMENT)
	$(PYTHON) primitives/sar_register.py $* $@

build/gds/cdac_array.gds: sar_adc/cdac_array.py sar_adc/weights.toml $(LIBRARY) $(ENVIRONMENT)
	$(PYTHON) sar_adc/cdac_array.py $@

build/gds/sample_dac.gds: sar_adc/sample_dac.py sar_adc/sampler_bootstrap.py sar_adc/sampler_switches.py \
		sar_adc/sampler_channel.py sar_adc/weights.toml $(LIBRARY) $(ENVIRONMENT)
	$(PYTHON) sar_adc/sample_dac.py $@

# -k runs the unit tests and both sign-offs even when one of them fails, and the target still fails
test: all
	$(MAKE) -k unit signoff

unit: all
	$(PYTHON) -m pytest -q tests

signoff: signoff-primitives signoff-sar-adc

signoff-primitives: all
	signoff run signoff/primitives.toml

signoff-sar-adc: all
	signoff run signoff/sar_adc.toml

clean:
	rm -rf build
