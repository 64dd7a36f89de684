PYTHON ?= python3
CONFIG := signoff/wrasa.toml
CORNERS := tt ss ss_cold ff
SAMPLES ?= 30
CROSSINGS := ff_hot_low ss_best_passives ff_worst_passives tt_best_passives tt_worst_passives
CROSSING_BENCHES := unit_chain lsb calmode pdtrim
CONVERT_CROSSINGS := tt_cold_low tt_hot_low ff_hot_low ss_hot_high

.PHONY: typ corners mc crossings crossings-convert tables test signoff plots layout

# the code table is the bench's own output; a missed row at tt does not stop it from being shown
typ:
	-signoff sim $(CONFIG) convert --corner tt --out build/typ
	cat build/typ/spec/convert/tt/command.log
	grep -q '^code_error_lsb = ' build/typ/spec/convert/tt/command.log

corners: $(addprefix corner-,$(CORNERS))

corner-%:
	mkdir -p results/corners
	echo "signoff sim $(CONFIG) convert --corner $*" > results/corners/convert_$*.txt
	signoff sim $(CONFIG) convert --corner $* --out build/corners/convert_$* >> results/corners/convert_$*.txt 2>&1 || echo "exit $$?" >> results/corners/convert_$*.txt
	echo "signoff sim $(CONFIG) lsb --corner $*" > results/corners/lsb_$*.txt
	signoff sim $(CONFIG) lsb --corner $* --out build/corners/lsb_$* >> results/corners/lsb_$*.txt 2>&1 || echo "exit $$?" >> results/corners/lsb_$*.txt

mc:
	mkdir -p results/mc
	for corner in $(CORNERS); do \
		for bench in pdtrim unit_chain; do \
			echo "signoff sim $(CONFIG) $$bench --corner $$corner --samples $(SAMPLES)" > results/mc/$${bench}_$$corner.txt; \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples $(SAMPLES) --out build/mc/$${bench}_$$corner >> results/mc/$${bench}_$$corner.txt 2>&1 \
				|| echo "exit $$?" >> results/mc/$${bench}_$$corner.txt; \
		done; \
	done

crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%:
	mkdir -p results/crossings
	echo "signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $*" > results/crossings/$*.txt
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $* --out build/crossings/$* >> results/crossings/$*.txt 2>&1 \
		|| echo "exit $$?" >> results/crossings/$*.txt

# the converter's rows at the crossings, judged by signoff run; each corner's convert log goes to results/crossings
crossings-convert:
	mkdir -p results/crossings
	-signoff run bench/crossings.toml --only spec > results/crossings/convert.txt 2>&1
	for corner in $(CONVERT_CROSSINGS); do \
		cp build/signoff/crossings/spec/convert/$$corner/command.log results/crossings/convert_$$corner.txt || exit 1; \
	done
	tail -1 results/crossings/convert.txt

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
	$(PYTHON) tools/layout.py --png

layout:
	$(PYTHON) tools/layout.py
