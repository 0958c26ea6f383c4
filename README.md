# cocmix

cocmix sizes, simulates and lays out a 2.4 GHz Gilbert-cell downconversion mixer for 2.4 GHz ISM receiver tiles on the open SKY130 (sky130A) and SG13G2 (ihp-sg13g2) kits. The block, `gilbert_mixer`, takes RF at 2.4 GHz and LO at 2.3 GHz from 100 ohm differential sources and drives a 100 MHz IF into a 100 ohm differential load through source followers. The circuit follows "2.4 GHz CMOS RF Front-end Circuits Design (II): 2.4 GHz Mixer" (sections 3 and 4), moved to 1.8 V and 1.2 V kits.

Both kits are sized, netlisted and simulated. Only the core cell `gilbert_core` of SKY130 is laid out so far. The whole SKY130 block and the SG13G2 layout are open items.

## Pins

The ports of `gilbert_mixer`, in the order of the subcircuit. The DC levels are those of an operating point of the conversion testbench at tt, 27 C and the nominal supply, with its sources at rest (the testbench with `op` in place of its transient, run by `signoff sim ... --corner tt --schematic` on the netlists of d29b633; that copy of the deck is not committed). The supply current is the conversion testbench's at tt, with the LO applied.

| pin | direction | DC level, SKY130 / SG13G2 | driven or loaded by |
|---|---|---|---|
| VDD | supply | 1.8 V / 1.2 V nominal, plus or minus 10 % | the supply through a bond wire; 10.1 mA / 9.4 mA at tt |
| VSS | ground | 0 V | ground through a bond wire |
| RFP, RFN | input | 0.942 V / 0.682 V, set inside the block | a 100 ohm differential source, AC coupled |
| LOP, LON | input | 0.837 V / 0.593 V, set inside the block; 100 ohm termination across the pair | a 100 ohm differential source, AC coupled, -1.9 dBm available |
| IFP, IFN | output | 0.548 V / 0.533 V, source followers | a 100 ohm differential load, DC coupled |

The testbenches hold no models, corner, temperature or supply. The runner adds them (`signoff sim`, or `cocmix sim` at tt), and each deck gives the command that runs it under its title line.

## Results

The worst figure of each row of the specification over the six locked corners (the feedthrough row over 30 mismatch samples at tt), on the schematic, because gilbert_mixer has no layout yet. The SKY130 figures come from `signoff sim signoff/mixer_sky130.toml BENCH --schematic` on the netlist of d29b633, whose quad and V-I fingers are shorter than before for the core layout, and the SG13G2 figures from `signoff run signoff/mixer_sg13g2.toml` on the netlist of 36c2a98, which later commits leave unchanged. No row is signed off until the block is laid out, so each stands in signoff/pending.

| row | kit | worst corner | figure | limit | margin |
|---|---|---|---|---|---|
| conversion_gain | SKY130 | fs_hot_low | -2.58 dB | min -4 dB | 1.42 dB |
| conversion_gain | SG13G2 | ss_cold_low | -1.87 dB | min -4 dB | 2.13 dB |
| supply_current | SKY130 | ff_cold_high | 12.88 mA | max 16 mA | 3.12 mA |
| supply_current | SG13G2 | sf_hot_low | 11.95 mA | max 16 mA | 4.05 mA |
| iip3 | SKY130 | ss_cold_low | -1.44 dBm | min -3 dBm | 1.56 dB |
| iip3 | SG13G2 | tt | -1.61 dBm | min -3 dBm | 1.39 dB |
| p1db | SKY130 | ff_cold_high | -4.47 dBm | min -12 dBm | 7.53 dB |
| p1db | SG13G2 | tt | -10.41 dBm | min -12 dBm | 1.59 dB |
| if_bandwidth | SKY130 | ss_hot_low | 770.8 MHz | min 150 MHz | 620.8 MHz |
| if_bandwidth | SG13G2 | ss_hot_low | 737.0 MHz | min 150 MHz | 587.0 MHz |
| lo_feedthrough | SKY130 | tt, sample 1 | -44.80 dBm | max -30 dBm | 14.80 dB |
| lo_feedthrough | SG13G2 | tt, sample 28 | -43.32 dBm | max -30 dBm | 13.32 dB |

The SKY130 circuit misses the noise_figure stretch row (SSB NF at most 14 dB), mostly through the noise of its transistors. The noise testbench is not built yet, so no figure is given. The area stretch row is not measured yet. Over the whole sweep of process, resistor corner, supply and temperature the rows that the sweep reads are given in doc/sweep.rst. The figures at each corner before the budgets of 8b8d8fc are given in Linearity, bandwidth and feedthrough testbenches, section Sign-off figures.

## Set-up

The machine needs ngspice, Magic, Netgen, KLayout, Tcl 8.6 with tcllib, GNU make, patch, rsync and setpriv (util-linux), the kits under `$PDK_ROOT` (which must be set), and `signoff`, the sign-off command that the project runs but does not contain. Only a run of `signoff` whose last line is `SIGNOFF PASS` signs a block off.

`.ci/run` is the CI script, not an install step. It installs the Debian packages that are missing (which needs root), checks for the other tools and the kits, runs the whole `make -k test`, prints signoff/pending and ends with a line `N passed, N failed`.

    make          # tables, sizes, the gilbert_core layout and rebuilt copies, all under build/
    make test     # unit tests, own checks, and both sign-off configurations

`make` writes only under build/. On a clean clone it takes about 25 s on eight cores and ends with

    10 benches for ihp-sg13g2 in build/benches/ihp-sg13g2 from specs/ihp-sg13g2.tcl

`make test` took 1092 s in the `.ci/run` of 72918d9 on eight cores that other simulations shared at the time. The two-core figure last measured, 16.5 minutes, predates the side-by-side and interrupted `cocmix sim` tests of tests/sim.test, which add three `cocmix sim` runs of about 20 s each. When it is green, the unit suite ends with `N passed, 0 failed`, after a line `listed misses (14): ...` that names the fourteen cases of tests/misses, and each sign-off run ends with a line that starts `SIGNOFF OPEN`. The listed misses are the cases of tests/misses, each with its reason. Two are gds/ID read from a table between two VDS grid points lies 4.0 % (SKY130) and 2.1 % (SG13G2) above a direct operating point, against a 2 % bar. They print FAILED in the log and are counted apart, so they do not fail the run. A listed miss that starts to pass is reported too.

The committed netlists and testbenches are rewritten only on request:

    make netlists   # design/KIT/gilbert_mixer.spice from the sizes
    make benches    # benches/KIT/*.sp from the specs

`make check-startup` and `make check-feedthrough` run the own checks that planted faults must fail: the start-up of the reference at the six locked corners, and the worst of the 30 SG13G2 feedthrough samples against the design's own target, which kits/ihp-sg13g2/kit.tcl holds (Linearity, bandwidth and feedthrough testbenches, section SG13G2 feedthrough target). Both also run in `make test`.

`make sweep` runs the corner sweep of both shipped specs (section Sweep). `make findings` reruns the schematic figures of the Design review into build/findings/. `make halving` runs the conversion, two-tone and compression testbenches at tt with the 5 ps step and with 2.5 ps into build/halving/figures.txt (Linearity, bandwidth and feedthrough testbenches, section Halved time step).

`make rc-core` extracts gilbert_core with wire resistance, splices it into a copy of the SKY130 mixer netlist under build/rc/ and runs the conversion testbench at tt on it. `RC_BENCHES` and `RC_CORNER` name other testbenches and corners, for example `make rc-core RC_BENCHES="twotone ifband" RC_CORNER=tt,fs_hot_low`. `tclsh tools/rc_core.tcl -short tn,tp` sets the extracted resistors of the named nets to 1 mOhm and `-nocap` every extracted capacitance to zero, which is how the loss of the core is split (Core layout, in doc/). `RC_REDUCE=VSS` (`-reduce VSS`) replaces the VSS resistor network by a hub that keeps each source piece's exact resistance to the port and the mean of their mutual resistances. `-exact` keeps that network exactly between the source pieces instead. `RC_KLU=1` (`-klu`) puts KLU into the run's own configuration. `RC_QUICK=1` (`-quick`) runs the short compression form, whose steps start at -6 dBm on the long form's grid, and the two-tone form without its -25 dBm run. `RC_MERGE=VSS` (`-merge VSS`) joins every extracted piece of VSS into one node, `-terminals` keeps the pieces under device terminals with their own resistors, and `RC_AGAINST=DIR` (`-against DIR`) fails when a row figure at a corner or sample differs from the run in DIR by more than 0.1 dB (dB rows by difference, mA and MHz rows by 20 log10 of the ratio). With `-reduce VSS -quick` the whole set of extracted rows (four testbenches at the six locked corners and the 30 feedthrough samples at tt) took 1697 core-seconds on the 60-device core of 8e72e7c, within 0.083 dB of the full rc netlist at tt, but 5459 core-seconds on the 106-device core of d29b633, so the extracted rows are not part of `make test`. The commands and the cost of each form are in doc/layout.rst (Extracted runs).

## Sign-off

`signoff run signoff/mixer_sky130.toml` and `signoff run signoff/mixer_sg13g2.toml` judge what the build has made: DRC, LVS, extraction, the rows of the specification at the locked corners (the feedthrough row over 30 fixed-seed mismatch samples at tt), the committed copies against the rebuilt ones, and the planted faults. A block is signed off only when the last line of its run is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the list of open items that CI prints. Both runs end `SIGNOFF OPEN` today.

## Specification

A specification is a Tcl file that returns one dict. The shipped specifications are specs/sky130A.tcl and specs/ihp-sg13g2.tcl; any other file is a trial spec. Commands that take a SPEC argument check it before they write anything, and the check holds every refusal that a later command would make, the testbench writer's too. `cocmix spec` runs that check alone and prints the checked dict:

    bin/cocmix spec specs/sky130A.tcl

A refused specification stops the command with exit status 1 and a message on stderr that names the offending key, and no file is written. The file is evaluated in a safe Tcl interpreter: it may `source` other files (a trial spec usually sources a shipped one and changes a key) and use `file` on names only (dirname, join, tail, rootname, extension, split, normalize). It is refused if it fails (the message gives the line of the failing command), calls `exit`, gives a key twice in one `dict create`, or does not return a dict. Every key below must be present, once, and any other key is refused.

| key | unit | accepted values |
|---|---|---|
| kit | | a kit with kits/KIT/kit.tcl and its PDK under `$PDK_ROOT` |
| supply nominal | V | 0.5 to 5, and the high supply, nominal times (1 + tolerance), not above the kit's rating (below) |
| supply tolerance | fraction of nominal | 0 to 0.3 |
| temperatures min, max | C | -55 to 175, min below max |
| rf_hz, lo_hz, if_hz | Hz | above 0 and below 100 GHz, if_hz within 1 Hz of rf_hz minus lo_hz |
| rf_dbm | dBm | -120 to 10 |
| lo_dbm | dBm | -40 to 20 |
| limits | | a dict of limit rows, keyed by row name, as below |

Each limit row is keyed by the name of a row of the kit's locked limits file (signoff/mixer_sky130.limits.toml, signoff/mixer_sg13g2.limits.toml), for example `conversion_gain {min -4 unit dB}`. Every row of that file must be given, in the unit of that row, and a name that is not one of its rows is refused. `limits p1db min` sets the top level of the compression testbench and the RF level of the headroom testbench, and `limits conversion_gain min` the gain under which the IF bandwidth testbenches void their figure, so both are required. The sizer holds its predictions against these rows. The sign-off run judges against the locked file, not against the specification.

The highest supply that a spec may ask for is the `supply_rating` of kits/KIT/kit.tcl, which names the document it comes from: 1.95 V for the SKY130 1.8 V devices ("SkyWater SKY130 PDK documentation", Device Details, 1.8V NMOS FET), 1.5 V for the SG13G2 low-voltage devices (the header of the SG13G2 ngspice model library, Low Voltage MOS Transistors). Where a locked corner's supply lies higher, the locked figure is the bound: the SKY130 high corners run at 1.98 V, 30 mV over the rating, so the shipped SKY130 spec at 1.8 V and 10 % is accepted and 2.0 V nominal is refused (doc/design_review.rst).

| row key | value |
|---|---|
| min, max | bound of the figure, at least one of them, min not above max |
| unit | unit of the figure, required |
| stretch | true for a stretch goal |
| samples | number of mismatch samples, a positive whole number |

## Commands

    bin/cocmix help
    bin/cocmix spec SPEC
    bin/cocmix tables KIT [-out DIR] [-jobs N]
    bin/cocmix size SPEC
    bin/cocmix netlist SPEC [-out FILE]
    bin/cocmix benches SPEC [-out DIR] [-step_ps PS]
    bin/cocmix sim SPEC
    bin/cocmix sweep SPEC [-jobs N]

`bin/cocmix help` prints the usage of every command, and `bin/cocmix COMMAND -help` that of one command with its options; both exit 0. A usage error (no command, an unknown command or option, a missing argument, an option without a value or with a bad one) is named on stderr with the usage and exits 2. A refusal (a spec, a kit, sizes made from another spec, an `-out` inside the committed tree, a testbench that gives no figure, a miss) exits 1. A command whose output goes into a pipe that its reader has closed (`| head`) stops at the next write without a message and exits 141, as a program ended by SIGPIPE does. Every command works from any folder, and every generated file names its inputs as paths inside the project. Without `PDK_ROOT` every command but help, and `make layout`, stops with `cocmix: PDK_ROOT is not set, so no kit can be found`.

A trial spec writes under build/KIT/NAME-KEY/, NAME being its file name without .tcl and KEY the first 12 digits of the sha256 of its path inside the project (`printf %s tests/cases/spec_trial_level.tcl | sha256sum`), so two trials of one name in two folders never share a folder. Its sizes go there, and its netlist, testbenches and sweep unless `-out` is given. Only the shipped specs write build/KIT/sizes.tcl, build/KIT/sweep/, design/KIT/ and benches/KIT/.

Inside the project an `-out` of `cocmix netlist` or `cocmix benches` must lie under build/. The one exception is the shipped spec's own committed output (design/KIT/gilbert_mixer.spice, benches/KIT/). Any other path in the project, `..` resolved, is refused before anything is written. A path outside the project is accepted.

### Tables

`bin/cocmix tables KIT` builds the device and resistor tables of a kit with ngspice into build/tables/KIT/ (KIT is sky130A or ihp-sg13g2). A kit takes 17 to 22 s on three cores, most of it in the .ac runs of the capacitance columns (measured at 382407f). The kit's model names, corner library lines, sweeps and resistors come from kits/KIT/kit.tcl, and the corners from the kit's locked limits file. `cocmix size` builds a missing table itself. Device and resistor tables, in doc/, describes the columns and the interpolation.

### Sizing and netlists

    bin/cocmix size specs/sky130A.tcl       # build/sky130A/sizes.tcl and the predicted figures
    bin/cocmix netlist specs/sky130A.tcl    # design/sky130A/gilbert_mixer.spice
    bin/cocmix sim specs/sky130A.tcl        # predicted against simulated, and the region check

The sizer works from the kit's budget in kits/KIT/kit.tcl and the tables. It sizes at the typical point of the spec and judges headroom at its low supply and both ends of its temperature range. It prints every predicted figure beside the spec's limit with a MISS where it falls short, and it exits with status 1 when a binding row misses (the sizes are still written). It warns when the spec's RF level lies less than 10 dB under the predicted P1dB. Sizing, in doc/, gives the method and figures.

Each sizes file records the spec it was made from, by path and sha256. The sha256 is taken of the checked spec as `cocmix spec` prints it, without its last newline (`printf %s "$(bin/cocmix spec SPEC)" | sha256sum`), so a comment or a change of layout in the file keeps it. `cocmix netlist`, `cocmix sim` and the layout script refuse sizes made from another spec and name both. A budget line that cannot be met names the spec keys in which a trial spec differs from the shipped one, with both values. `make` remakes build/KIT/sizes.tcl from the shipped spec when it was made from another one.

`cocmix sim` checks the spec, its sizes and its testbenches first, and only then writes anything. Each spec gets its own run folder, build/sim/KIT/PATH-DIGEST/, so runs of different specs share no file. PATH is the spec's path inside the project without .tcl and with each / made a - (specs-sky130A for the shipped SKY130 spec), and DIGEST is the first 12 digits of the spec's sha256. A second run of the same spec is refused while the first one lives; the folder's lock file names the running process, and a lock left by a killed run is taken over. The ngspice runs end with the `cocmix sim` that started them (setpriv's parent-death signal).

The run writes the netlist and the conversion, two-tone, compression, IF bandwidth, frozen-LO bandwidth and IF path testbenches into the folder, runs them side by side at tt, the spec's nominal supply and 27 C (or the end of the spec's temperature range nearest to it), runs the region check in regions/, and writes sim.csv, whose first line names the spec and its sha256. sim.csv is deleted when a run starts and written under a temporary name, so it never holds another run's figures. After the region check, an operating point of the block with its sources at rest writes the current, VGS, VDS and VDSAT of every MOS device to oppoint.tsv, and the run fails when a bias branch strays from the current that the sizes intend by more than the bar of Region check, section Operating point, unless signoff/pending lists it as `cocmix:oppoint:KIT:DEVICE`.

`cocmix sim` judges the simulated figures at tt against the spec's own limit rows, each in the unit of its row.

| figure | limit row |
|---|---|
| gain_db | conversion_gain |
| supply_ma | supply_current |
| iip3_dbm | iip3 |
| p1db_dbm | p1db |
| bw_mhz (MHz) | if_bandwidth |

A row that holds prints `limit met`, and one that does not prints the figure and the limit, for example `LIMIT MISS conversion_gain -5.24 dB, min -4 dB`. A bandwidth printed as a lower bound meets a min row when it lies above it. Under it the row is undecided (`LIMIT UNDECIDED`) and fails like a miss. A stretch row that misses prints `limit miss, stretch` and fails nothing.

It also compares the predicted gain, current, IIP3, typical-corner P1dB and IF bandwidth with the simulated figures, and the transient bandwidths with the .ac run of the IF path, each within the tolerance of the `compared` and `agreed` tables of cocmix/sim.tcl. A comparison prints `agrees` or `DISAGREES`, so that it cannot be read as a limit, and a bandwidth printed as a lower bound never agrees. sim.csv holds these comparisons.

A limit miss, a disagreement or a miss of a device's region fails the run unless signoff/pending lists it under its own key (`cocmix:limit:KIT:ROW`, `cocmix:prediction:KIT:FIGURE`, `cocmix:agreement:KIT:FIGURE`, `cocmix:regions:KIT:DEVICE:RULE`, `cocmix:oppoint:KIT:DEVICE`), and a listed row that is met fails it too. Such a row belongs to the spec that it was measured on: its reason starts with the spec's path and the first 12 digits of its sha256 (`specs/sky130A.tcl a026564e69d3`), and for any other spec the same miss fails the run. A testbench that gives no figure fails the run as well.

The exit status is 0 only when the spec's limits hold, the predictions agree, every region rule holds and every bias branch carries its current, and the last line then reads `specs/sky130A.tcl holds the spec's limits at tt and agrees with its predictions`. Otherwise the run exits 1 and the last line names what failed, followed by the keys that signoff/pending does not list:

    cocmix: tests/cases/spec_current_9ma.tcl fails on the spec's limits (misses without a row of its own in signoff/pending: cocmix:limit:sky130A:supply_current)

The words are "the spec's limits", "the predictions" (which include the agreements), "the region check", "the operating point", or several of them joined. On SKY130 the shipped design's reference mirror XMP2 sits in triode at tt, and its rows in signoff/pending excuse the shipped spec only, so every SKY130 trial spec fails on the operating point until the reference is redesigned. Region check gives the region rules, and Linearity, bandwidth and feedthrough testbenches the two-tone, compression, bandwidth and feedthrough figures (both in doc/).

### Sweep

`bin/cocmix sweep SPEC` runs the conversion testbench and the region check at every process, resistor corner, supply and temperature point of the spec (135 points a kit), and the start-up testbench at six crossings. It writes build/KIT/sweep.csv and a summary of the worst point of each figure and region rule, and it exits with status 1 when a run fails or a miss has no `cocmix:sweep` row of its own in signoff/pending. `make sweep` runs both shipped specs and copies the summaries into doc/sweep/. It takes more than ten core-minutes a kit and is not part of `make test`. Corner sweep, in doc/, gives the points and the worst figures.

### Testbenches

`bin/cocmix benches SPEC` writes the ten ngspice testbenches of the spec's kit into benches/KIT/ for a shipped spec, build/KIT/NAME-KEY/benches/ for a trial spec, or into another folder with `-out DIR`. `-step_ps PS` sets another maximum time step (5 ps by default). `signoff sim` and `signoff run` run the decks and supply the models, corner, temperature and {vdd}. Each deck names its generator and its spec in its title line. tests/benches.test regenerates the committed decks from the shipped specs and compares them, so a deck is changed through the spec or cocmix/benches.tcl.

| deck | figures | spec keys |
|---|---|---|
| conversion.sp | gain_db, supply_ma, if_dbm, vdd_ripple_mv | rf_hz, lo_hz, if_hz, rf_dbm, lo_dbm |
| startup.sp | startup_fast, startup_slow, supply_fast, supply_slow | none |
| lolift.sp | LO swing on the quad gates and lift of the quad common sources, with the LO termination in place and opened (suffix _open) | lo_hz, lo_dbm |
| headroom.sp | follower output DC and sink margin, quiescent and with RF at the P1dB limit | rf_hz, lo_hz, if_hz, lo_dbm, limits p1db min |
| twotone.sp | iip3_dbm (the lower of iip3_lower_dbm and iip3_upper_dbm at rf_dbm a tone), the same at rf_dbm + 5 dB, product and fundamental slopes, the RF-off floor and the products' margin over it | rf_hz, lo_hz, if_hz, rf_dbm, lo_dbm |
| compression.sp | p1db_dbm, gain_ref_db (at rf_dbm), expansion_db, the final bracket and the number of runs | rf_hz, lo_hz, if_hz, rf_dbm, lo_dbm, limits p1db min |
| ifband.sp | bw_mhz (or the top tone's IF as a lower bound), gain_ref_db at if_hz, the gain at each tone, floor_dbm and the tones' margin over it; no bw_mhz on a dead path (section IF bandwidth testbench) | lo_hz, if_hz, rf_dbm, lo_dbm, limits p1db min, limits conversion_gain min |
| ifband_frozen.sp | frozen_bw_mhz, the same tones at their IF through the quad held in one state | the same |
| ifpath.sp | .ac of the IF path with the LO frozen: path_bw_mhz, core_bw_mhz, transimpedance_ohm, gate_rise_db of the RF input network | rf_hz, lo_hz, if_hz, lo_dbm |
| feedthrough.sp | lo_if_dbm (LO at the IF load, RF port terminated), lo2_if_dbm (twice the LO), floor_dbm | lo_hz, lo_dbm |

The window rule, the tones of each deck and the bond wires are described in Linearity, bandwidth and feedthrough testbenches, in doc/.

A spec is refused, by the spec check, when a tone is not a whole number of hertz, when its tones need a window longer than 1 us, when the IF does not lie under the LO, when a product of an IF bandwidth tone with an LO harmonic falls on a bin that the deck reads, when it has no p1db min, or when its rf_dbm lies less than 3 dB under the p1db min + 18 dB. The message names the keys, and no deck is written. The decks are written under temporary names and renamed only when all of them are written, so a failed run leaves the previous decks in place.

The device probes and the alter that opens the LO termination depend on the kit and come from the `probes` entry of kits/KIT/kit.tcl. On SG13G2 the termination is an rsil, whose r3_cmc element has no resistance parameter, so the element's multiplier is cut by 1e4 instead.

## Contents

| path | what it holds |
|---|---|
| bin/cocmix | the command |
| design/KIT/gilbert_mixer.spice | the netlists, subcircuits gilbert_core and gilbert_mixer (generated by `cocmix netlist`) |
| benches/KIT/ | the ngspice testbenches themselves (conversion, start-up, LO lift, output headroom, two-tone, compression, IF bandwidth, IF path, LO feedthrough), generated by `cocmix benches` and never edited by hand |
| layout/sky130A/ | the Magic Tcl layout script of gilbert_core |
| signoff/ | sign-off configurations and the locked limits of the specification |
| signoff/pending | the open items of the design: every row, cell, fault and view that is not met or not built yet, printed by CI |
| specs/ | specification dicts, one a kit |
| kits/ | kit data: model names, corner libraries, sweeps, resistors, budgets |
| tools/ | scripts for the documents: a reader of the tables and the prediction study (doc/sizing.rst, section Prediction study) |
| cocmix/ | Tcl package: specification checks, tables, sizer, the netlist writer (netlist.tcl), the testbench writers (benches.tcl, ifband.tcl), region check, operating-point check (oppoint.tcl) |
| tests/ | tcltest suites (`tclsh tests/all.tcl`), own inputs in tests/cases/, fault patches in tests/faults/ |
| tests/misses | the test cases of the own suite that fail and are counted apart; a design figure that misses goes to signoff/pending instead |
| doc/ | design review and method notes; doc/sweep/ holds the sweep summaries that `make sweep` writes |
| .ci/run | the CI script |
| build/ | never committed: build/tables/KIT/ the tables, build/KIT/sizes.tcl the shipped sizes and the gilbert_core GDS, build/KIT/NAME-KEY/ a trial spec's sizes, netlist, testbenches and sweep, build/sim/KIT/PATH-DIGEST/ the runs of `cocmix sim` with their region check and sim.csv, build/KIT/sweep/ and build/KIT/sweep.csv the runs and table of `cocmix sweep`, build/netlist/ and build/benches/ the rebuilt copies, build/tests/ the tests' runs |

Layouts, waveforms and extraction output are written under build/ and never committed.
