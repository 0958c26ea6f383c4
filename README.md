# cocmix

cocmix sizes, simulates and lays out a 2.4 GHz Gilbert-cell downconversion mixer for 2.4 GHz ISM receiver tiles on the open SKY130 (sky130A) and SG13G2 (ihp-sg13g2) kits. The block, `gilbert_mixer`, takes RF at 2.4 GHz and LO at 2.3 GHz from 100 ohm differential sources and drives a 100 MHz IF into a 100 ohm differential load through source followers. The circuit follows "2.4 GHz CMOS RF Front-end Circuits Design (II): 2.4 GHz Mixer" (sections 3 and 4), moved to 1.8 V and 1.2 V kits.

## Set-up

The machine needs ngspice, Magic, Netgen, KLayout, the kits under `$PDK_ROOT` (default /opt/pdk), Tcl 8.6 with tcllib, and `signoff`, the project's sign-off command. Then:

    make          # builds the layouts into build/
    make test     # unit tests, own checks, and both sign-off configurations

`make test` runs `signoff run signoff/mixer_sky130.toml` and `signoff run signoff/mixer_sg13g2.toml`. `make findings` reruns the schematic figures of the design review (doc/design_review.rst) into build/findings/. A block is signed off only when the last line of its run is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the list of open items that CI prints.

## Contents

| path | what it holds |
|---|---|
| design/sky130A/gilbert_mixer.spice | the SKY130 netlist, subcircuits gilbert_core and gilbert_mixer |
| benches/sky130A/ | ngspice testbenches (conversion, start-up, LO lift, output headroom) |
| layout/sky130A/ | Magic Tcl layout scripts |
| signoff/ | sign-off configurations, the locked limits of the specification, the open items |
| cocmix/ | Tcl package: figure parsing and own checks |
| tests/ | tcltest suites (`tclsh tests/all.tcl`), own inputs in tests/cases/, fault patches in tests/faults/ |
| doc/ | design review and method notes |

Generated files, waveforms, GDS and extraction output are written under build/ and never committed.
