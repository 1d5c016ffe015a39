# ARCLO build, run and test

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOGIC := build/logic/arclo_cal_cosim.so

.PHONY: all logic gmid run test pytest signoff pending clean

all: logic

logic: $(LOGIC)

# vlnggen exits 0 when Verilator fails, so the library is removed first and must reappear
$(LOGIC): logic/arclo_cal_cosim.v logic/arclo_cal.sv
	rm -rf build/logic/arclo_cal_cosim.so build/logic/arclo_cal_cosim_obj_dir
	mkdir -p build/logic
	cd build/logic && ngspice vlnggen ../../logic/arclo_cal_cosim.v ../../logic/arclo_cal.sv > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $@ || (cat build/logic/vlnggen.log; exit 1)

gmid:
	$(PYTHON) tools/gmid.py build/gmid

# the whole mixer at typical: search, load, mix
run: all
	signoff sim signoff/arclo.toml gain --corner tt

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
