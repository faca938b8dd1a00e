CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: efficiency check test signoff pending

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
