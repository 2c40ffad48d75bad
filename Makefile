PYTHON ?= python3
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
WALK_CODES := 0,17,34,51,68,85,102,119,136,153,170,187,204,221,238,255,63,64,127,128,191,192

.PHONY: all circuits logic step test ramp mid200 least clean

all: circuits logic

# GENERATED NETLISTS
circuits: circuits/ovars_matrix.spice circuits/ovars_row_select.spice circuits/ovars_col_select.spice

circuits/ovars_matrix.spice: circuits/gen_matrix.py
	$(PYTHON) circuits/gen_matrix.py

circuits/ovars_row_select.spice circuits/ovars_col_select.spice &: circuits/gen_select.py
	$(PYTHON) circuits/gen_select.py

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
test: all
	$(PYTHON) -m pytest -q tests
	status=0; signoff run signoff/ovars.toml || status=$$?; \
	$(PYTHON) scripts/bench_times.py || status=1; \
	cat signoff/pending; exit $$status

# LONG RUNS
ramp: all
	signoff sim signoff/ovars.toml ramp --corner typical

least: all
	$(PYTHON) scripts/least_current.py loop
	$(PYTHON) scripts/least_current.py step

mid200: all
	signoff sim signoff/ovars.toml mid --corner typical --samples 200

clean:
	rm -rf build
