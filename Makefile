PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout tables tables-rebuilt test unit check-startup signoff findings clean

all: layout tables

layout: build/sky130A/gilbert_core.gds

# magic exits 0 when a script fails and waits at its prompt without </dev/null,
# so only a GDS newer than the script counts
build/sky130A/gilbert_core.gds: layout/sky130A/gilbert_core.tcl
	mkdir -p build/sky130A
	$(MAGIC) $< </dev/null > build/sky130A/gilbert_core.magic.log 2>&1
	test $@ -nt $< || { tail -20 build/sky130A/gilbert_core.magic.log; exit 1; }

KITS = sky130A ihp-sg13g2

tables:
	for kit in $(KITS); do bin/cocmix tables $$kit || exit 1; done

# rebuilt beside the committed copies for the sign-off [[rebuilt]] check
tables-rebuilt:
	for kit in $(KITS); do bin/cocmix tables $$kit -out build/tables/$$kit || exit 1; done

unit:
	tclsh tests/all.tcl

check-startup:
	TESTS=startup_corners.test tclsh tests/all.tcl

signoff: layout tables-rebuilt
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

test: layout tables-rebuilt unit signoff

clean:
	rm -rf build
