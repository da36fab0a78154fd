# waksar build and checks

PYTHON ?= python3
JOBS ?= 8
CONFIG := signoff/waksar.toml

# benches and their scripts import the project's own package from the tree
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all test convert signoff layout crossed records clean

all: rtl

include make/sequencer.mk

# capacitor array, drawn from the kit's MIM generator
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cap_array.gds

build/layout/cap_array.gds: layout/cap_array.tcl
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/cap_array.log 2>&1
	@test -s $@ || (tail -20 build/layout/cap_array.log; exit 1)

test: rtl
	$(PYTHON) -m pytest -q tests

convert: rtl
	signoff sim $(CONFIG) convert --corner tt

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build

# crossings of the supply and temperature range, outside CI; figures in build/signoff/waksar_crossed
crossed: rtl layout
	signoff run crossed/waksar_crossed.toml --only spec -j $(JOBS)

# model records too long for CI: full-code linearity, SNDR against frequency, boxcar response.
# The results file and its plots are committed, so the tree must be committed before the run.
RECORDS_JOBS ?= 3

records: layout
	signoff sim records/records.toml model_records --corner tt,slow_cold,fast_hot -j $(RECORDS_JOBS) --out build/records
	$(PYTHON) records/model_gather.py build/records doc/records/model_records.json
	$(PYTHON) doc/plots.py records
