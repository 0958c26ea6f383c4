PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout test unit check-startup signoff clean

all: layout

layout: build/sky130A/gilbert_core.gds

build/sky130A/gilbert_core.gds: layout/sky130A/gilbert_core.tcl
	mkdir -p build/sky130A
	$(MAGIC) layout/sky130A/gilbert_core.tcl > build/sky130A/gilbert_core.magic.log 2>&1 || \
		{ tail -20 build/sky130A/gilbert_core.magic.log; exit 1; }
	test -s $@

unit:
	tclsh tests/all.tcl

check-startup:
	TESTS=startup_corners.test tclsh tests/all.tcl

signoff: layout
	signoff run signoff/mixer_sky130.toml
	signoff run signoff/mixer_sg13g2.toml

test: layout unit signoff

clean:
	rm -rf build
