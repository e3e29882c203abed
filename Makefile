# Cherm: simulation, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/cherm.toml
CORNER ?= tt

.PHONY: test pytest signoff chain bench pending clean

# pytest cases of the model and measurement code, then every sign-off check
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

# whole chain at one corner, with its figures
chain:
	signoff sim $(CONFIG) chain --corner $(CORNER)

# any one bench at one corner: make bench BENCH=tia_loop CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
