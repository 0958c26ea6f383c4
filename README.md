# cocmix

cocmix sizes, simulates and lays out a 2.4 GHz Gilbert-cell downconversion mixer for 2.4 GHz ISM receiver tiles on the open SKY130 (sky130A) and SG13G2 (ihp-sg13g2) kits. The block, `gilbert_mixer`, takes RF at 2.4 GHz and LO at 2.3 GHz from 100 ohm differential sources and drives a 100 MHz IF into a 100 ohm differential load through source followers. The circuit follows "2.4 GHz CMOS RF Front-end Circuits Design (II): 2.4 GHz Mixer" (sections 3 and 4), moved to 1.8 V and 1.2 V kits.

Both kits are sized, netlisted and simulated. Only the core cell `gilbert_core` of SKY130 is laid out so far. The whole SKY130 block and the SG13G2 layout are open items.

## Set-up

The machine needs ngspice, Magic, Netgen, KLayout, Tcl 8.6 with tcllib, GNU make and patch, the kits under `$PDK_ROOT` (which must be set), and `signoff`, the sign-off command that the project runs but does not contain. `.ci/run` installs the Debian packages it needs and checks for the rest.

    make          # tables, sizes, the gilbert_core layout and rebuilt copies, all under build/
    make test     # unit tests, own checks, and both sign-off configurations

`make` writes only under build/. On a clean clone it takes about 25 s on eight cores and ends with

    10 benches for ihp-sg13g2 in build/benches/ihp-sg13g2 from specs/ihp-sg13g2.tcl

`make test` takes about 9 minutes on eight cores and 16.5 minutes on two. When it is green, the unit suite ends with `N passed, 0 failed`, after a line `listed misses (2): tables-direct-sky130A-gds_id, tables-direct-ihp-sg13g2-gds_id`, and each sign-off run ends with a line that starts `SIGNOFF OPEN`. The two listed misses are the cases of tests/misses: gds/ID read from a table between two VDS grid points lies 4.0 % (SKY130) and 2.1 % (SG13G2) above a direct operating point, against a 2 % bar. They print FAILED in the log and are counted apart, so they do not fail the run. A listed miss that starts to pass is reported too.

The committed netlists and testbenches are rewritten only on request:

    make netlists   # design/KIT/gilbert_mixer.spice from the sizes
    make benches    # benches/KIT/*.sp from the specs

`make check-startup` and `make check-feedthrough` run the own checks that planted faults must fail: the start-up of the reference at the six locked corners, and the worst of the 30 SG13G2 feedthrough samples against the design's own -38.6 dBm target (doc/benches.rst). Both also run in `make test`.

`make findings` reruns the schematic figures of the design review (doc/design_review.rst) into build/findings/. `make halving` runs the conversion, two-tone and compression testbenches at tt with the 5 ps step and with 2.5 ps into build/halving/figures.txt (doc/benches.rst).

## Sign-off

`signoff run signoff/mixer_sky130.toml` and `signoff run signoff/mixer_sg13g2.toml` judge what the build has made: DRC, LVS, extraction, the rows of the specification at the locked corners (the feedthrough row over 30 fixed-seed mismatch samples at tt), the committed copies against the rebuilt ones, and the planted faults. A block is signed off only when the last line of its run is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the list of open items that CI prints. Both runs end `SIGNOFF OPEN` today.

## Specification

A specification is a Tcl file that returns one dict. The shipped specifications are specs/sky130A.tcl and specs/ihp-sg13g2.tcl. Commands that take a SPEC argument check it before they write anything. `cocmix spec` runs that check alone and prints the checked dict:

    bin/cocmix spec specs/sky130A.tcl

A refused specification stops the command with exit status 1 and a message on stderr that names the offending key, and no file is written. The file is sourced in a scope of its own, and it is refused if it fails when sourced (the message gives the line) or does not return a dict. Every key below must be present, and any other key is refused.

| key | unit | accepted values |
|---|---|---|
| kit | | a kit with kits/KIT/kit.tcl and its PDK under `$PDK_ROOT` |
| supply nominal | V | 0.5 to 5 |
| supply tolerance | fraction of nominal | 0 to 0.3 |
| temperatures min, max | C | -55 to 175, min below max |
| rf_hz, lo_hz, if_hz | Hz | above 0 and below 100 GHz, if_hz within 1 Hz of rf_hz minus lo_hz |
| rf_dbm | dBm | -120 to 10 |
| lo_dbm | dBm | -40 to 20 |
| limits | | a dict of limit rows, keyed by row name, as below |

Each limit row is keyed by the name of a row of the kit's locked limits file (signoff/mixer_sky130.limits.toml, signoff/mixer_sg13g2.limits.toml), for example `conversion_gain {min -4 unit dB}`. The sizer holds its predictions against these rows. The sign-off run judges against the locked file, not against the specification.

| row key | value |
|---|---|
| min, max | bound of the figure, at least one of them, min not above max |
| unit | unit of the figure, required |
| stretch | true for a stretch goal |
| samples | number of mismatch samples, a positive whole number |

## Commands

    bin/cocmix spec SPEC
    bin/cocmix tables KIT [-out DIR] [-jobs N]
    bin/cocmix size SPEC
    bin/cocmix netlist SPEC [-out FILE]
    bin/cocmix benches SPEC [-out DIR] [-step_ps PS]
    bin/cocmix sim SPEC

Every command works from any folder, and every generated file names its inputs as paths inside the project. An unknown command is named in the message and the usage is printed (exit status 2). Without `PDK_ROOT` every command, and `make layout`, stops with `cocmix: PDK_ROOT is not set, so no kit can be found`.

### Tables

`bin/cocmix tables KIT` builds the device and resistor tables of a kit with ngspice into build/tables/KIT/ (KIT is sky130A or ihp-sg13g2), in about 3 s. The kit's model names, corner library lines, sweeps and resistors come from kits/KIT/kit.tcl, and the corners from the kit's locked limits file. `cocmix size` builds a missing table itself. doc/tables.rst describes the columns and the interpolation.

### Sizing and netlists

    bin/cocmix size specs/sky130A.tcl       # build/sky130A/sizes.tcl and the predicted figures
    bin/cocmix netlist specs/sky130A.tcl    # design/sky130A/gilbert_mixer.spice
    bin/cocmix sim specs/sky130A.tcl        # predicted against simulated, and the region check

The sizer works from the kit's budget in kits/KIT/kit.tcl and the tables. It sizes at the typical point of the spec and judges headroom at its low supply and both ends of its temperature range. It prints every predicted figure beside the spec's limit with a MISS where it falls short, and it exits with status 1 when a binding row misses (the sizes are still written). It warns when the spec's RF level lies less than 10 dB under the predicted P1dB. doc/sizing.rst gives the method and figures.

There is one sizes file a kit, and it records the spec it was made from. `cocmix netlist`, `cocmix sim` and the layout script refuse sizes made from another spec and name both. After a trial spec has been sized, `make` remakes the sizes from the shipped spec.

`cocmix sim` writes the netlist and the conversion, two-tone, compression, IF bandwidth, frozen-LO bandwidth and IF path testbenches of the spec into build/sim/KIT/, runs them side by side at tt, the spec's nominal supply and 27 C (or the end of the spec's temperature range nearest to it), runs the region check, and writes build/sim/KIT/sim.csv. It compares gain (1.5 dB), current (15 %), IIP3 (1.5 dB), the P1dB predicted for the typical corner (1.5 dB) and the IF bandwidth (15 %) with the simulated figures, and holds the transient bandwidth within 15 % and the frozen-LO transient within 5 % of the .ac run of the IF path. A bandwidth printed as a lower bound is never taken as met. It fails when a testbench gives no figure, or when a miss of a prediction, of an agreement or of a device's region has no row of its own in signoff/pending, or when a listed row is met. doc/regions.rst gives the region rules and doc/benches.rst the two-tone, compression, bandwidth and feedthrough figures.

### Testbenches

`bin/cocmix benches SPEC` writes the ten ngspice testbenches of the spec's kit into benches/KIT/, or into another folder with `-out DIR`. `-step_ps PS` sets another maximum time step (5 ps by default). `signoff sim` and `signoff run` run the decks and supply the models, corner, temperature and {vdd}. Each deck names its generator and its spec in its title line. tests/benches.test regenerates the committed decks from the shipped specs and compares them, so a deck is changed through the spec or cocmix/benches.tcl.

| deck | figures | spec keys |
|---|---|---|
| conversion.sp | gain_db, supply_ma, if_dbm, vdd_ripple_mv | rf_hz, lo_hz, if_hz, rf_dbm, lo_dbm |
| startup.sp | startup_fast, startup_slow, supply_fast, supply_slow | none |
| lolift.sp | LO swing on the quad gates and lift of the quad common sources, with the LO termination in place and opened (suffix _open) | lo_hz, lo_dbm |
| headroom.sp | follower output DC and sink margin, quiescent and with RF at the P1dB limit | rf_hz, lo_hz, if_hz, lo_dbm, limits p1db min |
| twotone.sp | iip3_dbm (the lower of iip3_lower_dbm and iip3_upper_dbm at rf_dbm a tone), the same at rf_dbm + 5 dB, product and fundamental slopes, the RF-off floor and the products' margin over it | rf_hz, lo_hz, if_hz, rf_dbm, lo_dbm |
| compression.sp | p1db_dbm, gain_ref_db (at rf_dbm), expansion_db, the final bracket and the number of runs | rf_hz, lo_hz, if_hz, rf_dbm, lo_dbm, limits p1db min |
| ifband.sp | bw_mhz (or the top tone's IF as a lower bound), gain_ref_db at if_hz, the gain at each tone, floor_dbm and the tones' margin over it | lo_hz, if_hz, rf_dbm, lo_dbm, limits p1db min |
| ifband_frozen.sp | frozen_bw_mhz, the same tones at their IF through the quad held in one state | the same |
| ifpath.sp | .ac of the IF path with the LO frozen: path_bw_mhz, core_bw_mhz, transimpedance_ohm, gate_rise_db of the RF input network | rf_hz, lo_hz, if_hz, lo_dbm |
| feedthrough.sp | lo_if_dbm (LO at the IF load, RF port terminated), lo2_if_dbm (twice the LO), floor_dbm | lo_hz, lo_dbm |

Each transient window is the shortest span that holds a whole number of periods of the greatest common divisor of the bench's tones and a whole number of 5 ps steps, and that is at least 10 ns long. The first window is dropped, and the conversion deck correlates window/5 ps samples. The shipped tones lie on a 100 MHz grid and give a 10 ns window. RF at 2.45 GHz with LO at 2.35 GHz lies on a 50 MHz grid and gives 20 ns. The two tones lie a quarter of the IF either side of the RF (2.375 and 2.425 GHz), on a 25 MHz grid, and give 40 ns, as do the 24 IF bandwidth tones (IF 25 MHz to 2225 MHz). The LO lift is read over the last LO period of the run. The supply bond wires are 1 nH and 0.2 ohm, the signal bond wires 1 nH. doc/benches.rst describes the two-tone, compression, IF bandwidth and feedthrough decks.

A spec is refused when a tone is not a whole number of hertz, when its tones need a window longer than 1 us, when it has no p1db min, or when its rf_dbm lies less than 3 dB under the p1db min + 12 dB. The message names the keys, and no deck is written. The decks are written under temporary names and renamed only when all of them are written, so a failed run leaves the previous decks in place.

The device probes and the alter that opens the LO termination depend on the kit and come from the `probes` entry of kits/KIT/kit.tcl. On SG13G2 the termination is an rsil, whose r3_cmc element has no resistance parameter, so the element's multiplier is cut by 1e4 instead.

## Contents

| path | what it holds |
|---|---|
| design/KIT/gilbert_mixer.spice | the netlists, subcircuits gilbert_core and gilbert_mixer (generated by `cocmix netlist`) |
| benches/KIT/ | ngspice testbenches (conversion, start-up, LO lift, output headroom, two-tone, compression, IF bandwidth, IF path, LO feedthrough), generated by `cocmix benches` |
| layout/sky130A/ | the Magic Tcl layout script of gilbert_core |
| signoff/ | sign-off configurations, the locked limits of the specification, the open items |
| specs/ | specification dicts, one a kit |
| kits/ | kit data: model names, corner libraries, sweeps, resistors, budgets |
| tools/ | a script that reads the tables for the documents |
| cocmix/ | Tcl package: specification checks, tables, sizer, netlist and bench writers, region check |
| tests/ | tcltest suites (`tclsh tests/all.tcl`), own inputs in tests/cases/, fault patches in tests/faults/, listed misses in tests/misses |
| doc/ | design review and method notes |

Tables, sizes, layouts, waveforms and extraction output are written under build/ and never committed.
