PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/bgr.toml signoff/bgr_core.toml

.PHONY: check netlists test signoff pending crossings brownout

check: netlists test signoff pending

netlists:
	$(PYTHON) circuits/type_core.py --check

test:
	$(PYTHON) -m unittest discover -s tests

# every configuration runs, and a failure of any of them fails the target
signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

circuits/bgr_ptat_generator.spice circuits/bgr_duplicator.spice: circuits/type_core.py
	$(PYTHON) circuits/type_core.py

# outside CI: the crossings of the specification's ranges, and recovery after brown-out
crossings:
	@for bench in vref startup trim; do $(SIGNOFF) sim benches/crossings.toml $$bench --samples 0; done

brownout:
	$(SIGNOFF) sim benches/crossings.toml brownout --samples 0
