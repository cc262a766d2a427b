PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/bgr.toml signoff/bgr_core.toml

PYTHON_LAYOUT ?= $(PYTHON)

.PHONY: check typical netlists test model-test layout signoff pending crossings brownout transients psrr-sweep plots

check: netlists test model-test layout signoff pending

# the reference at tt_3v6_27c with its core drawn and extracted: VREF1, VREF2 and the supply current
typical: layout
	@$(SIGNOFF) sim signoff/bgr.toml vref --corner tt_3v6_27c --samples 0 --out build/typical > build/typical.log 2>&1 \
	  || { cat build/typical.log; exit 1; }
	@grep '^vref tt_3v6_27c:' build/typical.log \
	  | sed -n 's/.*idd_na=\([^,]*\), vref1_v=\([^,]*\), vref2_v=\([^,]*\),.*/VREF1 = \2 V\nVREF2 = \3 V\nsupply current = \1 nA/p' \
	  | grep . || { echo "no figures of the vref bench at tt_3v6_27c in build/typical.log" >&2; exit 1; }

netlists:
	$(PYTHON) circuits/type_core.py --check

test:
	$(PYTHON) -m unittest discover -s tests

layout:
	$(PYTHON_LAYOUT) layout/bgr_core.py build/gds/bgr_core.gds

# every configuration runs, and a failure of any of them fails the target
signoff: layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

circuits/bgr_ptat_generator.spice circuits/bgr_duplicator.spice: circuits/type_core.py
	$(PYTHON) circuits/type_core.py

# outside CI: the crossings of the specification's ranges, and recovery after brown-out
crossings: layout
	@for bench in vref startup trim; do $(SIGNOFF) sim benches/crossings.toml $$bench --samples 0; done

brownout: layout
	$(SIGNOFF) sim benches/crossings.toml brownout --samples 0

# outside CI: 100 ms ramps and 200 ms dips at the corners of the specification, 34 runs of 0.1 to 0.24 s each
transients: layout
	$(SIGNOFF) sim benches/crossings.toml slow_ramp long_dip --samples 0

# outside CI: PSRR of VREF1 and the rail's rejection from 10 Hz to 100 kHz, .ac at the running operating point
PSRR_CORNERS := tt_3v6_27c ss_2v8_0c ff_4v5_70c

psrr-sweep: layout
	@for corner in $(PSRR_CORNERS); do \
	  $(SIGNOFF) sim benches/crossings.toml psrr_ac --corner $$corner --samples 0 --out build/psrr_sweep/$$corner || exit 1; \
	done

# the model's testbench in Icarus, with the committed parameters of tt_3v6_27c
model-test:
	@mkdir -p build/model
	iverilog -g2012 -DBGR_PARAMS='"model/bgr_params_tt.svh"' -o build/model/tb_bgr_model.vvp model/bgr_model.sv model/tb_bgr_model.sv
	vvp -n build/model/tb_bgr_model.vvp > build/model/tb_bgr_model.log; status=$$?; cat build/model/tb_bgr_model.log; \
	[ $$status -eq 0 ] && [ "$$(tail -n 1 build/model/tb_bgr_model.log)" = "BENCH PASS" ]

# the datasheet's plots, from the last make check and from the model
plots:
	$(PYTHON) doc/plots.py
