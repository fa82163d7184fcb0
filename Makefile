CONFIG  := signoff/giecol.toml
CORNER  ?= tt
BENCHES := row offset startup biasobs loop noise psrr mirror dcop switch

.PHONY: test pytest signoff table pending crossings $(BENCHES)

# EVERY TEST, AS CI RUNS IT
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	scripts/signoff_all.sh

# TYPICAL CHARACTERISATION AND ITS TABLE
table:
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done
	head -n 1 build/signoff/giecol.sim.row/spec/values.csv > build/typical_values.csv
	for bench in $(BENCHES); do tail -n +2 build/signoff/giecol.sim.$$bench/spec/values.csv; done >> build/typical_values.csv
	python3 scripts/results_table.py --limits signoff/giecol.limits.toml build/typical_values.csv

pending:
	@cat signoff/pending

# ONE BENCH AT ONE CORNER: make row CORNER=sf_hot
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# CROSSINGS, ONCE OUTSIDE CI
crossings:
	python3 scripts/crossings.py
