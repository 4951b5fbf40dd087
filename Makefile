PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff lock model design

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

lock:
	signoff sim signoff/diorc.toml settle --corner tt
	signoff sim signoff/diorc.toml loop --corner tt

model:
	signoff sim signoff/diorc.toml model --corner tt

design:
	$(PYTHON) scripts/design.py --real $(REAL)
