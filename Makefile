# waksar build and checks

PYTHON ?= python3
JOBS ?= 8
CONFIG := signoff/waksar.toml

# benches and their scripts import the project's own package from the tree
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all test convert signoff layout crossed records sharing spectrum solver clean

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

# sharing gain at the three corners, which sizes the bank capacitors, outside CI
sharing: layout
	signoff sim records/records.toml sharing --corner tt,slow_cold,fast_hot -j 3 --out build/sharing

# the convert deck under other solver settings, compared with the committed deck edge by edge
SOLVER := build/solver

solver: rtl layout
	mkdir -p $(SOLVER)
	sed -e '/^\.option klu$$/d' -e '/^\* KLU and a 5 ns/d' -e 's/^\(\.tran 1n [0-9.]*u\) 0 5n$$/\1/' \
		benches/convert.sp > $(SOLVER)/convert_sparse.sp
	for tolerance in 2 3; do \
		sed -e "s/^set num_threads=1$$/set num_threads=1\nset xtrtol=$$tolerance/" \
			benches/convert.sp > $(SOLVER)/convert_xtrtol$$tolerance.sp; \
	done
	signoff sim records/solver.toml convert convert_sparse convert_xtrtol2 convert_xtrtol3 --corner tt \
		-j 4 --out $(SOLVER)/run
	$(PYTHON) records/solver_compare.py $(SOLVER)/run/spec/convert/tt/sequencer.vcd \
		$(SOLVER)/run/spec/convert_sparse/tt/sequencer.vcd \
		$(SOLVER)/run/spec/convert_xtrtol2/tt/sequencer.vcd $(SOLVER)/run/spec/convert_xtrtol3/tt/sequencer.vcd

# transistor-level spectrum at tt and fast_hot, outside CI, into doc/records/spectrum.json
# A failed run of the second seed is listed in the record, while seed 1 must be complete.
SPECTRUM := build/spectrum

spectrum: rtl layout
	rm -rf $(SPECTRUM)
	mkdir -p $(SPECTRUM)
	git describe --always --dirty > $(SPECTRUM)/model_commit.txt
	cp $(SPECTRUM)/model_commit.txt $(SPECTRUM)/transistors_commit.txt
	signoff sim records/spectrum.toml spectrum_model --corner tt,fast_hot --out $(SPECTRUM)/model
	signoff sim records/spectrum.toml spectrum --corner tt,fast_hot --at chunk=0,1,2,3 --samples 2 \
		-j $(JOBS) --out $(SPECTRUM)/transistors || echo "spectrum: some runs failed"
	$(PYTHON) benches/spectrum_record.py $(SPECTRUM) doc/records/spectrum.json
