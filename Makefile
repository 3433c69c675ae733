PYTHON ?= python3

.PHONY: run test build montecarlo cells checks signoff signoff-cells kit pending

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

# the CI sample at ss_n40C_1v28 for signoff's reference csv, then the histograms of both
# kit corners; run after make run and make signoff. signoff exits with 1 while that
# corner's median misses, and warmvt kit fails when the run left no csv or no median.
kit:
	$(PYTHON) -m warmvt characterise --corners ss_n40C_1v28 --out build/lib/kit
	-signoff run signoff/kit.toml --only reference
	$(PYTHON) -m warmvt kit

pending:
	$(PYTHON) -m warmvt pending
