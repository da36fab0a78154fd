# waksar build and checks

PYTHON ?= python3
CONFIG := signoff/waksar.toml

# benches and their scripts import the project's own package from the tree
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all test convert signoff clean

all: rtl

include make/sequencer.mk

test: rtl
	$(PYTHON) -m pytest -q tests

convert: rtl
	signoff sim $(CONFIG) convert --corner tt

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
