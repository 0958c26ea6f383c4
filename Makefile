MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KITS = sky130A ihp-sg13g2
LIMITS = signoff/mixer_sky130.limits.toml signoff/mixer_sg13g2.limits.toml
SOURCES = $(wildcard cocmix/*.tcl)

.DELETE_ON_ERROR:
.PHONY: all pdk-root layout tables sizes netlists benches rebuilt sim sweep unit check-startup check-feedthrough rc-core signoff findings halving test clean FORCE

all: layout rebuilt

pdk-root:
	@test -n "$(PDK_ROOT)" || { echo "cocmix: PDK_ROOT is not set, so no kit can be found" >&2; exit 1; }

# device and resistor tables
tables: $(foreach kit,$(KITS),build/tables/$(kit)/resistors.tsv)

build/tables/%/resistors.tsv: kits/%/kit.tcl cocmix/tables.tcl $(LIMITS) | pdk-root
	bin/cocmix tables $*

# sizes made from another spec are forced stale, so that make remakes them
sized_from = $(shell sed -n 's/^    spec {file \([^ ]*\) .*/\1/p' build/$(1)/sizes.tcl 2>/dev/null)
sizes_stale = $(if $(filter specs/$(1).tcl,$(call sized_from,$(1))),,FORCE)

sizes: $(foreach kit,$(KITS),build/$(kit)/sizes.tcl)

build/sky130A/sizes.tcl: specs/sky130A.tcl kits/sky130A/kit.tcl build/tables/sky130A/resistors.tsv $(SOURCES) $(call sizes_stale,sky130A)
	bin/cocmix size specs/sky130A.tcl

build/ihp-sg13g2/sizes.tcl: specs/ihp-sg13g2.tcl kits/ihp-sg13g2/kit.tcl build/tables/ihp-sg13g2/resistors.tsv $(SOURCES) $(call sizes_stale,ihp-sg13g2)
	bin/cocmix size specs/ihp-sg13g2.tcl

FORCE:

# magic exits 0 when a script fails and waits at its prompt without </dev/null,
# so only a GDS newer than the script counts
layout: pdk-root build/sky130A/gilbert_core.gds

build/sky130A/gilbert_core.gds: layout/sky130A/gilbert_core.tcl build/sky130A/sizes.tcl | pdk-root
	mkdir -p build/sky130A
	$(MAGIC) $< </dev/null > build/sky130A/gilbert_core.magic.log 2>&1
	test $@ -nt $< || { tail -20 build/sky130A/gilbert_core.magic.log; exit 1; }

# copies for the [[rebuilt]] check
rebuilt: $(foreach kit,$(KITS),build/netlist/$(kit)/gilbert_mixer.spice build/benches/$(kit)/conversion.sp)

build/netlist/%/gilbert_mixer.spice: build/%/sizes.tcl
	bin/cocmix netlist specs/$*.tcl -out $@

build/benches/%/conversion.sp: specs/%.tcl kits/%/kit.tcl $(SOURCES) | pdk-root
	bin/cocmix benches specs/$*.tcl -out build/benches/$*

# committed netlists and benches
netlists: sizes
	for kit in $(KITS); do bin/cocmix netlist specs/$$kit.tcl || exit 1; done

benches: | pdk-root
	for kit in $(KITS); do bin/cocmix benches specs/$$kit.tcl || exit 1; done

# every process, resistor, supply and temperature point; not part of make test
sweep: sizes
	mkdir -p doc/sweep
	status=0; for kit in $(KITS); do \
	    bin/cocmix sweep specs/$$kit.tcl || status=1; \
	    cp build/$$kit/sweep.rst doc/sweep/$$kit.rst || status=1; \
	done; exit $$status

sim: sizes
	for kit in $(KITS); do bin/cocmix sim specs/$$kit.tcl || exit 1; done

unit: sizes
	tclsh tests/all.tcl

check-startup:
	TESTS=startup_corners.test tclsh tests/all.tcl

check-feedthrough:
	TESTS=feedthrough_target.test tclsh tests/all.tcl

# the rc-extracted core in the schematic mixer, for example make rc-core RC_BENCHES="conversion ifband"
# RC_MERGE=VSS joins the VSS pieces into one node, RC_REDUCE=VSS turns the VSS network into a hub,
# RC_QUICK=1 runs the short compression and two-tone forms, RC_KLU=1 the sparse solver,
# RC_AGAINST=DIR compares with an earlier run's figures
RC_BENCHES = conversion
RC_CORNER = tt
RC_MERGE =
RC_REDUCE =
RC_QUICK =
RC_KLU =
RC_AGAINST =
rc-core: layout
	tclsh tools/rc_core.tcl -corner $(RC_CORNER) $(if $(RC_MERGE),-merge $(RC_MERGE)) $(if $(RC_REDUCE),-reduce $(RC_REDUCE)) $(if $(RC_QUICK),-quick) $(if $(RC_KLU),-klu) $(if $(RC_AGAINST),-against $(RC_AGAINST)) $(RC_BENCHES)

signoff: layout rebuilt
	signoff run signoff/mixer_sky130.toml
	signoff run signoff/mixer_sg13g2.toml

# corner findings on the schematic
CORNERS = tt ss_hot_low ss_cold_low ff_cold_high sf_hot_low fs_hot_low
findings:
	mkdir -p build/findings
	for corner in $(CORNERS); do \
		signoff sim signoff/mixer_sky130.toml conversion --corner $$corner --schematic | head -1; \
	done > build/findings/conversion.txt
	for corner in tt ss_cold_low; do \
		signoff sim signoff/mixer_sky130.toml lolift --corner $$corner --schematic | head -1; \
	done > build/findings/lolift.txt
	for corner in $(CORNERS); do \
		signoff sim signoff/mixer_sky130.toml headroom --corner $$corner --schematic | head -1; \
	done > build/findings/headroom.txt
	cat build/findings/*.txt

# 5 ps against 2.5 ps
HALVED = conversion twotone compression
CONFIGS = sky130A:mixer_sky130 ihp-sg13g2:mixer_sg13g2
halving: rebuilt
	mkdir -p build/halving
	for pair in $(CONFIGS); do \
		kit=$${pair%%:*}; config=$${pair##*:}; \
		bin/cocmix benches specs/$$kit.tcl -out build/halving/$$kit -step_ps 2.5 || exit 1; \
		sed -e "s#benches/$$kit/#build/halving/$$kit/#" -e "1i name = \"$${config}_halved\"" \
			signoff/$$config.toml > build/halving/$$config.toml; \
		for bench in $(HALVED); do \
			echo "$$config 5 ps $$(signoff sim signoff/$$config.toml $$bench --corner tt --schematic | head -1)"; \
			echo "$$config 2.5 ps $$(signoff sim build/halving/$$config.toml $$bench --corner tt --schematic | head -1)"; \
		done; \
	done > build/halving/figures.txt
	cat build/halving/figures.txt

test: layout rebuilt unit sim signoff

clean:
	rm -rf build
