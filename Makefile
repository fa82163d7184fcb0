CONFIG  := signoff/giecol.toml
CORNER  ?= tt
BENCHES := row offset startup biasobs loop noise psrr mirror dcop switch

.PHONY: test pytest signoff table pending $(BENCHES)

# EVERY TEST, AS CI RUNS IT
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	scripts/signoff_all.sh

# TYPICAL CHARACTERISATION AND ITS TABLE
table:
	signoff sim $(CONFIG) row --corner tt
	python3 scripts/results_table.py build/signoff/giecol.sim.row/spec/values.csv signoff/giecol.limits.toml

pending:
	@cat signoff/pending

# ONE BENCH AT ONE CORNER: make row CORNER=sf_hot
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)
