KITS := sky130 sg13g2
MAGIC := magic -dnull -noconsole
TIME := /usr/bin/time -f "cpu $$stage: %U s user, %S s system"
PYTHON := .venv/bin/python
PRIMITIVES := $(wildcard layout/primitives/*.tcl)

.PHONY: all layout tables sizing netlists benches figures signoff test own-tests extracted
.DELETE_ON_ERROR:

all: tables netlists benches signoff

# LAYOUT
layout: $(KITS:%=build/layout/%/cells.txt) $(KITS:%=build/layout/%/vco/done.txt)

# Magic returns 0 after a script error, so the cell list, written last,
# is the proof that the sweep ran to its end.
build/layout/%/cells.txt: layout/sweep.tcl $(PRIMITIVES) layout/pair_bench.tcl layout/primitive_benches.tcl \
		design/%/sizes.tcl kits/%.tcl kits/%.magicrc
	@mkdir -p build/logs
	@rm -f $@
	@stage=layout_$*; $(TIME) sh -c '$(MAGIC) -rcfile kits/$*.magicrc layout/sweep.tcl > build/logs/layout_$*.txt 2>&1' \
		|| { cat build/logs/layout_$*.txt; exit 1; }
	@test -s $@ || { tail -n 30 build/logs/layout_$*.txt; echo "layout sweep for $* did not finish"; exit 1; }

# The VCO generator writes its cells, vco.mag and vco.gds, and done.txt last.
build/layout/%/vco/done.txt: layout/vco.tcl $(PRIMITIVES) design/%/sizes.tcl kits/%.tcl kits/%.magicrc
	@mkdir -p build/logs
	@rm -f $@
	@stage=vco_layout_$*; $(TIME) sh -c '$(MAGIC) -rcfile kits/$*.magicrc layout/vco.tcl < /dev/null > build/logs/vco_layout_$*.txt 2>&1' \
		|| { cat build/logs/vco_layout_$*.txt; exit 1; }
	@test -s $@ || { tail -n 30 build/logs/vco_layout_$*.txt; echo "VCO layout for $* did not finish"; exit 1; }

# RING CHECK
# Each tail mirror of the VCO must sit in exactly one closed substrate ring.
# Magic returns 0 after a script error, so only the report's last line tells.
.PHONY: ring-check
ring-check: $(KITS:%=build/layout/%/rings.txt)

build/layout/%/rings.txt: build/layout/%/vco/done.txt layout/check_rings.tcl layout/primitives/common.tcl kits/%.tcl kits/%.magicrc
	@mkdir -p build/logs
	@rm -f $@
	@stage=rings_$*; $(TIME) sh -c 'RING_TOP=build/layout/$*/vco/vco.mag RING_TAILS="vco_tail_i vco_tail_q" RING_REPORT=$@ \
		$(MAGIC) -rcfile kits/$*.magicrc layout/check_rings.tcl < /dev/null > build/logs/rings_$*.txt 2>&1' \
		|| { cat build/logs/rings_$*.txt; exit 1; }
	@test "$$(tail -n 1 $@ 2>/dev/null)" = "ring check passed" \
		|| { if test -s $@; then cat $@; else tail -n 30 build/logs/rings_$*.txt; fi; echo "ring check for $* did not pass"; exit 1; }

# NETLISTS
XSCHEM := xschem -n -s -q -x
netlists: $(KITS:%=build/netlist/%/vco.spice)

# xschem runs with a HOME of its own, because without a .xschem folder some runs
# exit 1 with no netlist. A size missing from sizes.tcl is netlisted as "?".
build/netlist/%/vco.spice: design/%/vco.sch design/%/vco.sym design/%/delay_cell.sch design/%/delay_cell.sym \
		design/%/sizes.tcl kits/%.xschemrc
	@mkdir -p $(@D) build/logs build/xschem/.xschem
	@rm -f $@
	@stage=netlist_$*; $(TIME) sh -c 'HOME=$(CURDIR)/build/xschem $(XSCHEM) --rcfile kits/$*.xschemrc \
		--tcl "source design/$*/sizes.tcl" -o $(@D) -N $(@F) design/$*/vco.sch > build/logs/netlist_$*.txt 2>&1' \
		|| { cat build/logs/netlist_$*.txt; exit 1; }
	@test -s $@ || { cat build/logs/netlist_$*.txt; echo "no netlist for $*"; exit 1; }
	@! grep -n '?' $@ || { echo "unresolved size in $@"; exit 1; }
	@! grep -in '^x.* delay_cell .*m=' $@ || { echo "m= on a delay_cell instance in $@"; exit 1; }
	@type=$$(echo 'source design/$*/sizes.tcl; puts $$::injection_type' | tclsh); \
		device=$$(tclsh gmid/facts.tcl $* | awk -F '\t' -v type="$$type" '$$1 == type {print $$2}'); \
		test -n "$$device" && grep -q "^XMINJP .* $$device " $@ \
		|| { echo "$@ has no $$type injection pass device, which design/$*/sizes.tcl asks for"; exit 1; }

# BENCHES
# A bench is a plain deck, so its top level is no subcircuit. xschem exits 10
# on a bench because its sources sit in a code block and every labelled net
# looks half connected, so the netlist itself is checked instead.
BENCHES := proof carrier startup tuning quadrature lock
benches: $(foreach kit,$(KITS),$(BENCHES:%=build/benches/$(kit)/tb_%.spice))

define bench_rule
build/benches/%/tb_$(1).spice: design/%/tb_$(1).sch design/%/vco.sym design/%/sizes.tcl kits/%.xschemrc \
		build/netlist/%/vco.spice
	@mkdir -p $$(@D) build/logs build/xschem/.xschem
	@rm -f $$@
	@stage=$(1)_netlist_$$*; $$(TIME) sh -c 'HOME=$$(CURDIR)/build/xschem $$(XSCHEM) --rcfile kits/$$*.xschemrc \
		--tcl "source design/$$*/sizes.tcl; set top_is_subckt 0" -o $$(@D) -N $$(@F) $$< > build/logs/$(1)_netlist_$$*.txt 2>&1; \
		status=$$$$?; test $$$$status -eq 0 -o $$$$status -eq 10'
	@test -s $$@ || { cat build/logs/$(1)_netlist_$$*.txt; echo "no bench netlist for $$*"; exit 1; }
	@! grep -n '?' $$@ || { echo "unresolved text in $$@"; exit 1; }
	@grep -q '^\.endc' $$@ && test "$$$$(tail -n 1 $$@)" = ".end" || { echo "bench netlist $$@ is cut short"; exit 1; }
	@grep -q '^Ibias vdd ibias ' $$@ || { echo "no Ibias line from vdd to ibias in $$@"; exit 1; }
	@copies=$$$$(echo 'source design/$$*/sizes.tcl; puts $$$$::replica_switch_copies' | tclsh); \
		test "$$$$(grep -c '^XMREPSWITCH' $$@)" = "$$$$copies" || { echo "$$@ does not hold $$$$copies replica switches"; exit 1; }
endef
$(foreach bench,$(BENCHES),$(eval $(call bench_rule,$(bench))))

# SCHEMATICS
# The renders under doc/ are committed files, written by `make schematics`.
# Without zoom_full_center a headless render sits against the bottom edge and
# loses its lowest row.
SCHEMATICS := delay_cell vco tb_proof
.PHONY: schematics
schematics: $(foreach kit,$(KITS),$(SCHEMATICS:%=doc/schematic_$(kit)_%.svg))

define schematic_rule
doc/schematic_$(1)_%.svg: design/$(1)/%.sch $(wildcard design/$(1)/*.sym) design/$(1)/sizes.tcl kits/$(1).xschemrc
	@mkdir -p build/logs build/xschem/.xschem
	@rm -f $$@
	@HOME=$(CURDIR)/build/xschem xschem -x -q --svg --plotfile $$@ --rcfile kits/$(1).xschemrc \
		--tcl "source design/$(1)/sizes.tcl; set dark_colorscheme 0; set zoom_full_center 1" $$< \
		> build/logs/schematic_$(1)_$$*.txt 2>&1 || { cat build/logs/schematic_$(1)_$$*.txt; exit 1; }
	@test -s $$@ || { cat build/logs/schematic_$(1)_$$*.txt; echo "no render of $$<"; exit 1; }
endef
$(foreach kit,$(KITS),$(eval $(call schematic_rule,$(kit))))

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

# SIZING
# The sizes files and sizing reports are committed; this rewrites them with
# the command that each sizes file records on its first line.
sizing: tables
	@for kit in $(KITS); do \
		command=$$(sed -n '1s/^# Generated by sizing\/maneatis.py; do not edit. Command: python3 //p' design/$$kit/sizes.tcl); \
		test -n "$$command" || { echo "design/$$kit/sizes.tcl records no command"; exit 1; }; \
		$(PYTHON) $$command || exit 1; \
	done

# Written by hand after a change of the tables, and committed.
figures: tables
	$(PYTHON) gmid/figure.py

# SIGN-OFF
# CI signs the VCO off with the short form of its benches; SHORT=0 runs
# the full form, as a release and a review do.
SHORT ?= 1

# The two VCO sign-offs run side by side, so that the cores that one
# leaves idle at the end of a bench serve the other. Each log is printed
# whole when both have ended.
signoff: layout netlists benches ring-check extracted
	@for kit in $(KITS); do \
		stage=signoff_primitives_$$kit; \
		$(TIME) signoff run signoff/primitives_$$kit.toml || exit 1; \
	done
	@mkdir -p build/logs
	@for kit in $(KITS); do \
		rm -f build/logs/signoff_vco_$$kit.txt build/logs/signoff_vco_$$kit.status; \
		( stage=signoff_vco_$$kit; $(TIME) signoff run signoff/vco_$$kit.toml -D short=$(SHORT) \
			> build/logs/signoff_vco_$$kit.txt 2>&1; echo $$? > build/logs/signoff_vco_$$kit.status ) & \
	done; wait
	@status=0; for kit in $(KITS); do \
		cat build/logs/signoff_vco_$$kit.txt; \
		test "$$(cat build/logs/signoff_vco_$$kit.status 2>/dev/null)" = 0 || { echo "VCO sign-off of $$kit failed"; status=1; }; \
	done; exit $$status

# OWN TESTS
# Every suite's results file is deleted before its run, so a suite that
# stops early leaves none and the summary fails it. Magic returns 0 after
# a script error, so only its results file tells. Pytest exits 1 when a
# case fails, listed misses included, and the summary judges those.
# EXTRACTED VCO
# The sign-off's RC extraction alone, for the tests that compare the
# extracted phase nodes with the schematic. The netlist is copied out,
# because the full sign-off empties its folder when it starts.
extracted: $(KITS:%=build/extracted/%/vco.spice)

build/extracted/%/vco.spice: build/layout/%/vco/done.txt build/netlist/%/vco.spice signoff/vco_%.toml
	@mkdir -p build/logs $(@D)
	@rm -f $@ build/signoff/vco_$*/netlists/vco.spice
	@stage=extract_vco_$*; $(TIME) sh -c 'signoff run signoff/vco_$*.toml --only pex > build/logs/extract_vco_$*.txt 2>&1' \
		|| { tail -n 30 build/logs/extract_vco_$*.txt; exit 1; }
	@test -s build/signoff/vco_$*/netlists/vco.spice || { tail -n 30 build/logs/extract_vco_$*.txt; echo "no extracted VCO netlist for $*"; exit 1; }
	@cp build/signoff/vco_$*/netlists/vco.spice $@

# The measure scripts that the benches source, each with its own suite.
MEASURE_SUITES := settle secant startup tuning quadrature lock

own-tests: layout tables benches extracted
	@for kit in $(KITS); do \
		rm -f build/tests/$$kit/results.txt build/tests/$${kit}_bench/results.txt build/tests/$${kit}_primitive_bench/results.txt; \
		stage=tests_$$kit; \
		$(TIME) sh -c "$(MAGIC) -rcfile kits/$$kit.magicrc tests/primitives.tcl > build/logs/tests_$$kit.txt 2>&1" || exit 1; \
		stage=bench_tests_$$kit; \
		$(TIME) sh -c "tclsh tests/pair_bench.tcl $$kit > build/logs/bench_tests_$$kit.txt 2>&1" || exit 1; \
		stage=primitive_bench_tests_$$kit; \
		$(TIME) sh -c "tclsh tests/primitive_benches.tcl $$kit > build/logs/primitive_bench_tests_$$kit.txt 2>&1" || exit 1; \
		rm -f build/tests/rings_$$kit/results.txt; \
		stage=ring_tests_$$kit; \
		$(TIME) sh -c "$(MAGIC) -rcfile kits/$$kit.magicrc tests/rings.tcl < /dev/null > build/logs/ring_tests_$$kit.txt 2>&1" || exit 1; \
	done
	@for suite in $(MEASURE_SUITES); do \
		rm -f build/tests/$$suite/results.txt; \
		stage=$${suite}_tests; \
		$(TIME) sh -c "tclsh tests/$$suite.tcl > build/logs/$${suite}_tests.txt 2>&1"; \
	done
	@rm -f build/tests/python/results.txt
	@stage=python_tests; $(TIME) sh -c '$(PYTHON) -m pytest -q -p no:cacheprovider tests > build/logs/python_tests.txt 2>&1' \
		|| { status=$$?; test $$status -eq 1 || { tail -n 30 build/logs/python_tests.txt; echo "pytest exited $$status"; exit 1; }; }
	@tclsh tests/summary.tcl $(KITS:%=build/tests/%/results.txt) $(KITS:%=build/tests/%_bench/results.txt) \
		$(KITS:%=build/tests/%_primitive_bench/results.txt) $(KITS:%=build/tests/rings_%/results.txt) \
		$(MEASURE_SUITES:%=build/tests/%/results.txt) build/tests/python/results.txt

# The own tests and the sign-off run side by side. The sign-off waits for
# the extraction that the own tests read, because each sign-off run empties
# the folder that the extraction writes.
test:
	@$(MAKE) --no-print-directory -j 4 own-tests signoff
