PYTHON ?= python3
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: all circuits rules logic step test ramp mid200 least crossings refs-first datasheet clean

all: circuits logic build/gds/ovars_matrix.gds

# GENERATED NETLISTS
circuits: circuits/ovars_matrix.spice circuits/ovars_row_select.spice circuits/ovars_col_select.spice

circuits/ovars_matrix.spice: circuits/gen_matrix.py
	$(PYTHON) circuits/gen_matrix.py

circuits/ovars_row_select.spice circuits/ovars_col_select.spice &: circuits/gen_select.py
	$(PYTHON) circuits/gen_select.py

# MATRIX LAYOUT
build/gds/ovars_matrix.gds: scripts/draw_matrix.py circuits/gen_matrix.py
	$(PYTHON) scripts/draw_matrix.py $@

# OWN RULES ON THE DRAWN MATRIX
rules: build/gds/ovars_matrix.gds
	$(PYTHON) scripts/check_rules.py --gate build/gds/ovars_matrix.gds ovars_matrix

# LOGIC
logic: circuits/ovars_logic.spice

build/logic/ovars_logic.json: rtl/ovars_logic.sv scripts/synth_logic.ys
	mkdir -p build/logic
	cp $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/logic/stdcell.lib
	yosys -q -l build/logic/synth.log scripts/synth_logic.ys

circuits/ovars_logic.spice: build/logic/ovars_logic.json scripts/logic_to_spice.py
	$(PYTHON) scripts/logic_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# MAIN JOB
step: all
	signoff sim signoff/ovars.toml step --corner typical

# TESTS
# The two configurations run side by side. The crossing cases run outside CI, so
# signoff/crossings.toml is only validated here.

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) rules
	signoff validate signoff/crossings.toml
	status=0; \
	signoff run signoff/ovars_matrix.toml > build/ovars_matrix.log 2>&1 & matrix=$$!; \
	signoff run signoff/ovars.toml || status=$$?; \
	wait $$matrix || status=$$?; \
	cat build/ovars_matrix.log; \
	$(PYTHON) scripts/bench_times.py || status=1; \
	cat signoff/pending; exit $$status

# LONG RUNS
ramp: all
	signoff sim signoff/ovars.toml ramp --corner typical

# The crossing cases are corners of signoff/crossings.toml.
CROSSINGS := least,ss_hot_low,ff_hot_low,ss_cold_ls,sf_typ,fs_typ,ss_bcs,ff_wcs

least: all
	signoff sim signoff/crossings.toml loop step --corner least --out build/signoff/least

crossings: all
	signoff sim signoff/crossings.toml tgate level_shifter loop startup regulator regulator_steps regulator_vdda_first --corner $(CROSSINGS) --out build/signoff/crossings
	signoff sim signoff/crossings.toml switches --corner ss_cold_ls --out build/signoff/crossings_devices

# The references applied before vdda, outside the operating conditions.
refs-first: all
	signoff sim signoff/ovars.toml supply_refs_first --corner typical,fast_hot --out build/signoff/refs_first

mid200: all
	signoff sim signoff/ovars.toml mid --corner typical --samples 200

# DATASHEET
# Reads the output of the last signoff run of both configurations. RUN names that run.
datasheet:
	$(PYTHON) scripts/datasheet.py --run-name "$(RUN)"

clean:
	rm -rf build
