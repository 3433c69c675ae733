PYTHON ?= python3

.PHONY: run test build montecarlo cells checks signoff signoff-cells pending

run: build montecarlo cells checks

test:
	$(PYTHON) -m pytest -q tests

build:
	$(PYTHON) -m warmvt build

montecarlo:
	$(PYTHON) -m warmvt sigmas
	$(PYTHON) -m warmvt montecarlo
	$(PYTHON) -m warmvt seedrerun
	$(PYTHON) -m warmvt handcheck

cells:
	$(PYTHON) -m warmvt characterise --cells a22oi_1,mux2i_1 --out build/lib/cells

checks:
	$(PYTHON) -m warmvt checks

signoff:
	signoff run signoff/warmvt.toml
	signoff run signoff/moments.toml

signoff-cells:
	signoff run signoff/cells.toml

pending:
	$(PYTHON) -m warmvt pending
