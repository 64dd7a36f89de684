PYTHON ?= python3
CONFIG := signoff/wrasa.toml
CORNERS := tt ss ss_cold ff
SAMPLES ?= 30

.PHONY: typ corners mc tables test signoff plots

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
		echo "signoff sim $(CONFIG) pdtrim --corner $$corner --samples $(SAMPLES)" > results/mc/pdtrim_$$corner.txt; \
		signoff sim $(CONFIG) pdtrim --corner $$corner --samples $(SAMPLES) >> results/mc/pdtrim_$$corner.txt 2>&1 || echo "exit $$?" >> results/mc/pdtrim_$$corner.txt; \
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
