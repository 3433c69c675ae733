PYTHON ?= python3

.PHONY: run test build checks signoff pending

run: build checks

test:
	$(PYTHON) -m pytest -q tests

build:
	$(PYTHON) -m warmvt build

checks:
	$(PYTHON) -m warmvt checks

signoff:
	signoff run signoff/warmvt.toml

pending:
	$(PYTHON) -m warmvt pending
