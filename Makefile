CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: efficiency check test signoff pending comparator-timing offset-mismatch offset-corners crossings

efficiency:
	signoff sim signoff/rectifier.toml efficiency_slow --corner tt

check: test signoff pending

test:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

comparator-timing:
	signoff sim characterisation/comparator.toml comparator_timing --corner tt,ss_cold,ff_hot -j 3 --out build/characterisation/comparator_timing

offset-mismatch:
	signoff sim signoff/rectifier.toml offset --corner tt --samples 300 --out build/characterisation/offset_mismatch

offset-corners:
	signoff sim signoff/rectifier.toml offset --corner ss_cold,ff_hot --out build/characterisation/offset_corners

crossings:
	python3 crossings/run.py
