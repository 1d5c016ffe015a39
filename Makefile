# ARCLO build, run and test

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOGIC := build/logic/arclo_cal_cosim.so

.PHONY: all setup logic gmid layout run test pytest signoff pending clean crossings operating ranges twotone triode mismatch plots

all: logic build/gmid/nfet_01v8_tt.csv

# packages the benches and tests use, installed only where missing
setup:
	@command -v iverilog >/dev/null || (apt-get update -qq && apt-get install -y -qq iverilog)
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest
	@$(PYTHON) -c "import gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir gdstk==1.0.3
	@for tool in signoff ngspice verilator iverilog vvp; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

logic: $(LOGIC)

# vlnggen exits 0 when Verilator fails, so the library is removed first and must reappear
$(LOGIC): logic/arclo_cal_cosim.v logic/arclo_cal.sv
	rm -rf build/logic/arclo_cal_cosim.so build/logic/arclo_cal_cosim_obj_dir
	mkdir -p build/logic
	cd build/logic && ngspice vlnggen ../../logic/arclo_cal_cosim.v ../../logic/arclo_cal.sv > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $@ || (cat build/logic/vlnggen.log; exit 1)

gmid: build/gmid/nfet_01v8_tt.csv

# the drawn core and replica and their pictures (the replica draws with the core's helpers)
layout: build/layout/arclo_core.gds build/layout/arclo_replica.gds

build/layout/arclo_core.gds: layout/arclo_core.py layout/arclo_core_picture.py
	$(PYTHON) layout/arclo_core.py build/layout/arclo_core.gds doc/arclo_core.png

build/layout/arclo_replica.gds: layout/arclo_replica.py layout/arclo_core.py layout/arclo_core_picture.py
	$(PYTHON) layout/arclo_replica.py build/layout/arclo_replica.gds doc/arclo_replica.png

build/gmid/nfet_01v8_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py build/gmid

# the whole mixer at typical: search, load, mix
run: setup all layout
	signoff sim signoff/arclo.toml gain --corner tt

pytest: setup all
	$(PYTHON) -m pytest -q tests

signoff: setup all layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

# each block's shortest bench at the crossing corners, outside CI; records doc/crossings.csv
crossings: setup all
	$(PYTHON) tools/crossings.py

# load share, unit current, R_eff and headroom at every corner and crossing, and the comparator's
# kick at the decision instant and the noise parts at the locked corners; outside CI, recorded in
# doc/operating.txt
OPERATING_CORNERS := tt,ss_cold,ff_hot,ff_cold,ss_hot_low_supply,ff_hot_low_supply,ss_cold_res_low,ff_hot_res_high,sf_typical,fs_typical
operating: setup all
	signoff sim design/arclo_operating.toml operating --corner $(OPERATING_CORNERS) --schematic --out build/operating -j 4 > build/operating.log
	signoff sim design/arclo_operating.toml kick --corner tt,ss_cold,ff_hot,ff_cold --schematic --out build/kick -j 4 > build/kick.log
	signoff sim design/arclo_operating.toml noise_parts --corner tt,ss_cold,ff_hot,ff_cold --schematic --out build/noise_parts -j 4 > build/noise_parts.log
	@( echo "# Written by 'make operating' from design/arclo_operating.toml and benches/operating.sp, kick.sp and noise_parts.sp (schematic)."; \
	   grep -h -E '^(operating|kick|noise_parts) ' build/operating.log build/kick.log build/noise_parts.log ) > doc/operating.txt
	@cat doc/operating.txt

# operating range of each input on the benches it moves, at the four corners, outside CI;
# records doc/ranges.txt, failures too
RANGE_CORNERS := tt,ss_cold,ff_hot,ff_cold
RANGE_SIM = signoff sim signoff/arclo.toml --corner $(RANGE_CORNERS) --samples 0 -j 4
ranges: setup all layout
	mkdir -p build/ranges
	-$(RANGE_SIM) replica startup --at lo_cm=0.90,0.94,0.97,1.03,1.06,1.10 --out build/ranges/lo_cm > build/ranges/lo_cm.log 2>&1
	-$(RANGE_SIM) gain --at lo_cm=0.94,1.06 --out build/ranges/lo_cm_gain > build/ranges/lo_cm_gain.log 2>&1
	-$(RANGE_SIM) replica startup gain --at lo_amp=0.3,0.5 --out build/ranges/lo_amp > build/ranges/lo_amp.log 2>&1
	-$(RANGE_SIM) replica startup --at iref=40u,45u,55u,60u --out build/ranges/iref > build/ranges/iref.log 2>&1
	-$(RANGE_SIM) trim gain --at iref=45u,55u --out build/ranges/iref_trim > build/ranges/iref_trim.log 2>&1
	-$(RANGE_SIM) cal --at clk_period=16n,22n --out build/ranges/clock > build/ranges/clock.log 2>&1
	@( echo "# Written by 'make ranges' (signoff sim at $(RANGE_CORNERS), nominal devices, extracted core)."; \
	   for sweep in lo_cm lo_cm_gain lo_amp iref iref_trim clock; do echo "## $$sweep"; \
	   grep -h -E '^(replica|startup|gain|trim|cal) |^row ' build/ranges/$$sweep.log; done ) > doc/ranges.txt
	@cat doc/ranges.txt

# the two-tone intercept on transistors (extracted core, nominal devices) at two levels a tone,
# beside the model's own two-tone figure, at the four corners, outside CI; records
# doc/twotone.txt, failed runs too
TWOTONE_CORNERS := tt,ss_cold,ff_hot,ff_cold
TWOTONE_LEVELS := -27,-21
TWOTONE_JOBS ?= 4
twotone: setup all layout
	mkdir -p build/twotone
	-signoff sim design/arclo_twotone.toml twotone --corner $(TWOTONE_CORNERS) --at tone_dbm=$(TWOTONE_LEVELS) --out build/twotone/transistors -j $(TWOTONE_JOBS) > build/twotone/transistors.log 2>&1
	-signoff sim signoff/arclo.toml model --corner $(TWOTONE_CORNERS) --out build/twotone/model -j $(TWOTONE_JOBS) > build/twotone/model.log 2>&1
	$(PYTHON) tools/twotone.py record --runs build/twotone/transistors/spec/twotone --model build/twotone/model/spec/model \
	  --corners $(TWOTONE_CORNERS) --levels=$(TWOTONE_LEVELS) --out doc/twotone.txt \
	  --header "# Written by 'make twotone' from build/twotone: signoff sim design/arclo_twotone.toml twotone (benches/twotone.sp, extracted core, nominal devices, tones set at $(TWOTONE_LEVELS) dBm, pin = tone measured at the pins, IIP3 in dBm by product at each level, IM3 slope in dB a dB, settle = largest move of an IIP3 with the 0.5 to 1.5 us window 100 ns earlier, transistors = mean of the four IIP3) and signoff sim signoff/arclo.toml model (model = its iip3_dbm)."

# A design record at the four corners, outside CI, from each run's own log (the summary cuts long
# lines): $(1) bench of design/arclo_operating.toml, $(2) lines kept, $(3) record, $(4) its title.
RECORD_CORNERS := tt,ss_cold,ff_hot,ff_cold
define design_record
	mkdir -p build
	signoff sim design/arclo_operating.toml $(1) --corner $(RECORD_CORNERS) --schematic --out build/$(1) -j 4 > build/$(1).log
	@( echo "$(4)"; for corner in $$(echo $(RECORD_CORNERS) | tr , ' '); do \
	   grep -E '$(2)' build/$(1)/spec/$(1)/$$corner/run.log | sed "s/^/$$corner /"; done ) > $(3)
	@cat $(3)
endef

# least triode current of the load PMOS at 1.98 V over its largest at 1.62 V; doc/triode_ratio.txt
triode: setup
	$(call design_record,triode_ratio,^(ratio_|parallel_|note: ),doc/triode_ratio.txt,# Written by 'make triode' from design/arclo_operating.toml and benches/triode_ratio.sp.)

# each device group's part of the IF common mode's sigma in mV, from threshold and sheet-resistance
# sensitivities on nominal devices; doc/cm_mismatch.txt
mismatch: setup
	$(PYTHON) tools/cm_mismatch_deck.py benches/cm_mismatch.sp
	$(call design_record,cm_mismatch,^[a-z_]+ = ,doc/cm_mismatch.txt,# Written by 'make mismatch' from tools/cm_mismatch_deck.py and benches/cm_mismatch.sp (schematic; nominal devices); each figure is one group's sigma in mV.)

# datasheet plots from the last signoff run of signoff/arclo.toml (model and offset_mc runs),
# outside CI
plots: setup all layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) tools/plots.py build/signoff/arclo/spec

clean:
	rm -rf build
