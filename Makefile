PYTHON ?= python3
CONFIG := signoff/wrasa.toml
CORNERS := tt ss ss_cold ff
SAMPLES ?= 30
CROSSINGS := ff_hot_low ss_best_passives ff_worst_passives tt_best_passives tt_worst_passives
CROSSING_BENCHES := unit_chain lsb calmode pdtrim

.PHONY: typ corners mc crossings tables test signoff plots layout

typ:
	signoff sim $(CONFIG) convert --corner tt

corners:
	mkdir -p results/corners
	for corner in $(CORNERS); do \
		echo "signoff sim $(CONFIG) convert --corner $$corner" > results/corners/convert_$$corner.txt; \
		signoff sim $(CONFIG) convert --corner $$corner >> results/corners/convert_$$corner.txt 2>&1 || echo "exit $$?" >> results/corners/convert_$$corner.txt; \
		echo "signoff sim $(CONFIG) lsb --corner $$corner" > results/corners/lsb_$$corner.txt; \
		signoff sim $(CONFIG) lsb --corner $$corner >> results/corners/lsb_$$corner.txt 2>&1 || echo "exit $$?" >> results/corners/lsb_$$corner.txt; \
	done

mc:
	mkdir -p results/mc
	for corner in $(CORNERS); do \
		for bench in pdtrim unit_chain; do \
			echo "signoff sim $(CONFIG) $$bench --corner $$corner --samples $(SAMPLES)" > results/mc/$${bench}_$$corner.txt; \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples $(SAMPLES) --out build/mc/$${bench}_$$corner >> results/mc/$${bench}_$$corner.txt 2>&1 \
				|| echo "exit $$?" >> results/mc/$${bench}_$$corner.txt; \
		done; \
	done

crossings:
	mkdir -p results/crossings
	for corner in $(CROSSINGS); do \
		echo "signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner" > results/crossings/$$corner.txt; \
		signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner --out build/crossings/$$corner >> results/crossings/$$corner.txt 2>&1 \
			|| echo "exit $$?" >> results/crossings/$$corner.txt; \
	done

tables:
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) tables --corner $$corner || exit 1; \
		rm -rf tables/$$corner && mkdir -p tables/$$corner; \
		cp build/signoff/wrasa.sim.tables/spec/tables/$$corner/tables/*.csv tables/$$corner/; \
	done

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) -m wrasa.plot build/signoff/wrasa/spec/convert/tt --corner tt --out doc/transfer_tt.png

layout:
	$(PYTHON) tools/layout.py
