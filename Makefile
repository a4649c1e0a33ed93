KITS := sky130 sg13g2
MAGIC := magic -dnull -noconsole
TIME := /usr/bin/time -f "cpu $$stage: %U s user, %S s system"
PYTHON := .venv/bin/python
PRIMITIVES := $(wildcard layout/primitives/*.tcl)

.PHONY: all layout tables figures signoff test own-tests
.DELETE_ON_ERROR:

all: tables signoff

# LAYOUT
layout: $(KITS:%=build/layout/%/cells.txt)

# Magic returns 0 after a script error, so the cell list, written last,
# is the proof that the sweep ran to its end.
build/layout/%/cells.txt: layout/sweep.tcl $(PRIMITIVES) kits/%.tcl kits/%.magicrc
	@mkdir -p build/logs
	@rm -f $@
	@stage=layout_$*; $(TIME) sh -c '$(MAGIC) -rcfile kits/$*.magicrc layout/sweep.tcl > build/logs/layout_$*.txt 2>&1' \
		|| { cat build/logs/layout_$*.txt; exit 1; }
	@test -s $@ || { tail -n 30 build/logs/layout_$*.txt; echo "layout sweep for $* did not finish"; exit 1; }

# PYTHON
.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# GM/ID TABLES
tables: $(KITS:%=build/gmid/%/done)

build/gmid/%/done: gmid/sweep.py gmid/kit.py gmid/facts.tcl layout/primitives/common.tcl kits/%.tcl .venv/ready
	@mkdir -p build/logs
	@rm -f $@
	@stage=tables_$*; $(TIME) sh -c '$(PYTHON) gmid/sweep.py --kit $* > build/logs/tables_$*.txt 2>&1' \
		|| { tail -n 30 build/logs/tables_$*.txt; exit 1; }
	@touch $@

# Written by hand after a change of the tables, and committed.
figures: tables
	$(PYTHON) gmid/figure.py

# SIGN-OFF
signoff: layout
	@for kit in $(KITS); do \
		stage=signoff_primitives_$$kit; \
		$(TIME) signoff run signoff/primitives_$$kit.toml || exit 1; \
	done

# OWN TESTS
own-tests: layout tables
	@for kit in $(KITS); do \
		stage=tests_$$kit; \
		$(TIME) sh -c "$(MAGIC) -rcfile kits/$$kit.magicrc tests/primitives.tcl > build/logs/tests_$$kit.txt 2>&1" || exit 1; \
		stage=bench_tests_$$kit; \
		$(TIME) sh -c "tclsh tests/pair_bench.tcl $$kit > build/logs/bench_tests_$$kit.txt 2>&1" || exit 1; \
	done
	@rm -f build/tests/python/results.txt
	@stage=python_tests; $(TIME) sh -c '$(PYTHON) -m pytest -q -p no:cacheprovider tests > build/logs/python_tests.txt 2>&1' || true
	@tclsh tests/summary.tcl $(KITS:%=build/tests/%/results.txt) $(KITS:%=build/tests/%_bench/results.txt) build/tests/python/results.txt

test: own-tests
	@$(MAKE) --no-print-directory signoff
