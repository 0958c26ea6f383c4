MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout tables tables-rebuilt sizes netlists netlists-rebuilt benches benches-rebuilt sim test unit check-startup signoff findings clean

all: tables sizes netlists benches layout

layout: build/sky130A/gilbert_core.gds

# magic exits 0 when a script fails and waits at its prompt without </dev/null,
# so only a GDS newer than the script counts
build/sky130A/gilbert_core.gds: layout/sky130A/gilbert_core.tcl build/sky130A/sizes.tcl
	mkdir -p build/sky130A
	$(MAGIC) $< </dev/null > build/sky130A/gilbert_core.magic.log 2>&1
	test $@ -nt $< || { tail -20 build/sky130A/gilbert_core.magic.log; exit 1; }

KITS = sky130A ihp-sg13g2
SPECS = specs/sky130A.tcl specs/ihp-sg13g2.tcl

build/sky130A/sizes.tcl: specs/sky130A.tcl kits/sky130A/kit.tcl $(wildcard tables/sky130A/*.tsv) cocmix/size.tcl
	bin/cocmix size specs/sky130A.tcl

build/ihp-sg13g2/sizes.tcl: specs/ihp-sg13g2.tcl kits/ihp-sg13g2/kit.tcl $(wildcard tables/ihp-sg13g2/*.tsv) cocmix/size.tcl
	bin/cocmix size specs/ihp-sg13g2.tcl

sizes: build/sky130A/sizes.tcl build/ihp-sg13g2/sizes.tcl

# committed netlists, and copies rebuilt for the sign-off [[rebuilt]] check
netlists: sizes
	for spec in $(SPECS); do bin/cocmix netlist $$spec || exit 1; done

netlists-rebuilt: sizes
	bin/cocmix netlist specs/sky130A.tcl -out build/netlist/sky130A/gilbert_mixer.spice
	bin/cocmix netlist specs/ihp-sg13g2.tcl -out build/netlist/ihp-sg13g2/gilbert_mixer.spice

benches:
	for spec in $(SPECS); do bin/cocmix benches $$spec || exit 1; done

benches-rebuilt:
	bin/cocmix benches specs/sky130A.tcl -out build/benches/sky130A
	bin/cocmix benches specs/ihp-sg13g2.tcl -out build/benches/ihp-sg13g2

sim: sizes
	for spec in $(SPECS); do bin/cocmix sim $$spec || exit 1; done

tables:
	for kit in $(KITS); do bin/cocmix tables $$kit || exit 1; done

# rebuilt beside the committed copies for the sign-off [[rebuilt]] check
tables-rebuilt:
	for kit in $(KITS); do bin/cocmix tables $$kit -out build/tables/$$kit || exit 1; done

unit:
	tclsh tests/all.tcl

check-startup:
	TESTS=startup_corners.test tclsh tests/all.tcl

signoff: layout tables-rebuilt netlists-rebuilt benches-rebuilt
	signoff run signoff/mixer_sky130.toml
	signoff run signoff/mixer_sg13g2.toml

# design-review runs on the schematic, one line a bench and corner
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

test: layout tables-rebuilt netlists-rebuilt benches-rebuilt unit sim signoff

clean:
	rm -rf build
