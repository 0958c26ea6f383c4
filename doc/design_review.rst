Design review
=============

Findings of the plan review
---------------------------

The design review of the plan (Design review of the architecture) was made against the specification before any design work. The table holds each finding of that review with the case that showed it, its severity, the fix, and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With -1.9 dBm of LO on unterminated gates (0.36 V a side) the quad's common source follows the higher gate, the V-I pair leaves triode and the gain rises 2 to 5 dB above the quiescent prediction.
     - high
     - A 100 ohm poly termination (RT, res_generic_po) across LOP and LON halves the gate swing. Sizing uses the LO-period mean of VDS.
     - The lolift testbench measures the LO lift with and without RT (section Runs on the sized netlist). The sizer predicts the lift from its switch-pair model and sizes on the LO-period mean (Sizing, section Method), and tests/size.test holds the prediction within 20 mV of a transient of gilbert_core alone (4 mV at tt).
   * - 2
     - The triode test used VT, so a V-I device with VDS = 0.30 V passed while saturated.
     - medium
     - Triode means VDS <= VDSAT - 50 mV with the model's VDSAT. The diode replica of branch A is judged as saturated.
     - The lolift testbench prints the LO-period mean of VDS against the quiescent VDSAT of M5 and M6. The region check judges every NMOS device at tt with the model's VDSAT and the diode replica M12 as saturated (Region check, section Rules), and tests/regions.test holds each limit 1 mV either side. The check at the other corners comes with the sweep (``cocmix:sweep``).
   * - 3
     - The IF bandwidth testbench stopped at 400 MHz of IF and found no -3 dB point for a 600 MHz pole.
     - high
     - Tones of -50 dBm with Schroeder phases, and the top tone's IF printed as a lower bound when there is no crossing. The tones now run from 25 MHz to 2225 MHz of IF (2.325 to 4.525 GHz RF), past the sizer's 1692 MHz (SKY130) and 1136 MHz (SG13G2).
     - The ifband testbench found a crossing at all six corners of both kits in ``signoff sim``, at 1005 to 1774 MHz (SKY130) and 802 to 1604 MHz (SG13G2). tests/ifband.test runs it on a stand-in with a single pole: a 1 GHz pole reads its hand crossing (992.3 MHz) within 0.5 %, a crossing at 2200 MHz gives a figure and one at 2250 MHz gives the 2225 MHz bound (Linearity, bandwidth and feedthrough testbenches, section IF bandwidth testbench).
   * - 4
     - A beta-multiplier reference rose to 1.6 to 2.2 times its typical current at 125 C with low resistors, so the total reached 16.7 to 24.6 mA.
     - high
     - The reference is I = VGS(MR1)/RREF, a gate-source voltage over a high-sheet poly resistor. It has no 1/(mu R^2) term and falls slightly when hot. The six locked corners include hot corners with low resistors.
     - The conversion testbench runs at the six locked corners in ``signoff run``. The supply current of the first-cut netlist was 7.72 to 13.17 mA (section Runs on the first-cut netlist). The cross product of corners, supplies, temperatures and resistor corners is not built yet (``cocmix:sweep``).
   * - 5
     - In this SKY130 library sf is a fast NMOS, so no signed-off corner had a slow NMOS at cold.
     - medium
     - The locked corners are tt, ss_hot_low, ss_cold_low, ff_cold_high, sf_hot_low and fs_hot_low.
     - ``signoff run signoff/mixer_sky130.toml`` runs every row at all six. The device tables cover the process and temperature of every locked corner (Device and resistor tables, section Device tables).
   * - 6
     - M1 narrowed to 0.7 of its width gave -43 to -68 dBm of LO at the IF load, inside the -30 dBm limit, so the fault cannot fail the row.
     - high
     - The fault is simulated as specified, and the design is not weakened. Where the locked row does not catch it, an own target on the same figure between the clean worst sample and the faulted one stands in.
     - With 30 mismatch samples at tt the clean worst was -44.84 dBm (SKY130) and -41.68 dBm (SG13G2). With XM1 at 0.7 of its width the samples ran from -30.26 to -27.18 dBm on SKY130, which the -30 dBm row catches, and from -61.98 to -35.55 dBm on SG13G2, which the own feedthrough target of -38.6 dBm (``make check-feedthrough``) catches by 3.05 dB. The fault quad_device_narrowed is a [[fault]] entry of both configurations (Linearity, bandwidth and feedthrough testbenches, section Faults of the feedthrough row). Its layout part comes with the whole-block layout (``cocmix:fault:quad_device_narrowed:layout``).
   * - 7
     - 25 minutes on eight cores is about 100 minutes on two.
     - high
     - A budget of 100 core-minutes measured on two cores. Compression loops in one deck.
     - .ci/run on a clean clone took 3 min 18 s on eight cores and 3 min 21 s pinned to two cores with taskset, where it used 4.5 core-minutes of processor time (user and system). The sizer takes about 10 s a kit, and the conversion testbench at all six corners took 2 s of the sign-off run. The two-tone and compression testbenches at six corners on both kits use 6.1 core-minutes (twotone 0.9 and compression 1.2 on SKY130, 1.9 and 2.2 on SG13G2, user time of ``signoff sim CONFIG BENCH --schematic``), and their own runs at tt in ``cocmix sim`` and the stand-in tests add less than 1 core-minute. The compression testbench loops over 13 to 16 levels in one ngspice session. With both testbenches, .ci/run on a clean clone took 5 min 8 s on eight cores and 7 min 30 s pinned to two cores with taskset, where it used 12.4 core-minutes of processor time (user and system), inside the budget of 100. The IF bandwidth testbench at six corners takes 0.5 (SKY130) and 0.9 (SG13G2) core-minutes and the feedthrough testbench over 30 samples 1.1 and 0.6, and the four feedthrough faults of each kit run the 30 samples again in copies of the project. With them, .ci/run on a clean clone of e9e693d pinned to two cores took 16 min 30 s and used 29.2 core-minutes (1707.7 s user, 46.8 s system).
   * - 8
     - The SG13G2 output stack did not close at slow, cold, 1.08 V. The follower output sat at 0.16 V.
     - medium
     - The budget counts the LO-applied current, the LO is terminated, and the follower carries 3.5 mA a side. Sinks are judged at the P1dB trough.
     - The SG13G2 netlist is sized by ``cocmix size`` with 3.5 mA a side, and the headroom testbench (headroom.sp) measures both kits. On SG13G2 the follower was widened to 854 um after three budgets (Sizing, section SG13G2 output stack), and the IF outputs now sit at 0.29 to 0.65 V. At -12 dBm the trough still comes within 50 mV of the sink's model VDSAT at three corners (section Runs on the sized netlist, ``cocmix:regions:sink_trough``).
   * - 9
     - The tables did not sweep VSB, so the follower VGS was 66 mV low and gmb was wrong.
     - medium
     - The tables sweep VSB from 0 to 0.8 V.
     - The tables sweep VSB at 0, 0.25, 0.5 and 0.8 V, and the sizer solves the follower's source voltage with its own VSB. On SKY130 the follower VGS at 3.5 mA (192/0.15 um, tt) is 0.766 V at VSB = 0 and 0.828 V at 0.5 V (Device and resistor tables, section Figures).

Unless a row names another run, the figures are schematic figures from ``make findings``, which runs ``signoff sim signoff/mixer_sky130.toml BENCH --corner CORNER --schematic`` for the conversion, lolift and headroom testbenches. Only gilbert_core is laid out so far, and it passes DRC, LVS and extraction in ``signoff run signoff/mixer_sky130.toml``.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - No.
     - Case
     - State
     - Fix and coverage
   * - 1
     - Every testbench starts from a DC operating point with VDD at its final value, so a reference that cannot leave its zero-current state still passes.
     - fixed at the locked corners
     - The start-up testbench (benches/sky130A/startup.sp) starts with every node at 0 V and ramps VDD in 10 ns and in 10 us. The settled IREF (the voltage on RREF) and supply current must lie within 1 % of the powered operating point. tests/startup_corners.test runs it at the six locked corners, and the worst ratio was 1.000. The fault ``startup_device_removed`` takes out the start-up device. The test then fails, and the reference stays dead at five of the six corners (IREF below 1e-5 of its value). At fs_hot_low it starts through leakage. The sweep crossings are not built yet (``cocmix:startup:crossings``).
   * - 2
     - A specification off the 100 MHz grid (RF 2.45 GHz, LO 2.35 GHz) is accepted, and the 10 ns window then holds 23.5 LO periods.
     - fixed
     - A tone half a bin off in a rectangular window reads sinc(0.5) = 2/pi low, which is 3.9 dB, so -28 dBm of feedthrough would print about -32 dBm. ``cocmix benches`` now derives every tone from the specification and sets each window to a whole number of periods of the greatest common divisor of its tones (10 ns for the shipped specifications). A tone that is not a whole number of hertz, or a window over 1 us, is refused. tests/benches.test runs the ISM-centre specification (RF 2.45 GHz, LO 2.35 GHz), which gets a 20 ns window, with a stand-in that adds an LO tone at 2.35 GHz. The 20 ns deck reads the gain to 0.0007 dB, and the same tone in a 10 ns window moves it by 0.27 dB.

Findings of the first-cut netlist
---------------------------------

The followers of the first-cut SKY130 netlist, which predates the sizer, oscillated at ff_cold_high. With the first decoupling (four 30 x 30 um MIM capacitors, about 7 pF, straight across VDD and VSS), a 60 ns conversion transient at ff_cold_high settled into a large oscillation, with IFP swinging from -0.26 V to 0.85 V and the on-chip VDD from 1.70 V to 2.25 V. Shortening the VSS bond wire stopped it and shortening the VDD bond wire did not, so the loop closes through the ground inductance. An ideal 100 pF across the supply stopped it, and 10 to 40 pF of pure capacitance did not. The decoupling is now four nfet_01v8 gate capacitors (150/4 um, about 20 pF together) behind a 10 ohm res_generic_po damping resistor (XRCD). The same transient then kept IFP within 0.42 to 0.56 V and VDD within 11 mV. These runs were scratch decks and are not part of the repository. The conversion testbench now prints the peak-to-peak on-chip supply ripple over its window (7.6 to 13.2 mV at the six corners in ``make findings`` on the first-cut netlist). A separate stability check is still open (``cocmix:stability``).

Runs on the first-cut netlist
-----------------------------

The figures below come from ``make findings`` on the first-cut netlist and are kept as they were. The conversion testbench gave these figures at the locked corners, with RF at -30 dBm and LO at -1.9 dBm.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - supply current (mA)
     - on-chip VDD ripple (mV p-p)
   * - tt
     - 4.11
     - 10.28
     - 9.9
   * - ss_hot_low
     - 2.04
     - 7.72
     - 13.2
   * - ss_cold_low
     - 3.26
     - 9.74
     - 9.8
   * - ff_cold_high
     - 7.70
     - 13.17
     - 9.9
   * - sf_hot_low
     - 0.26
     - 9.69
     - 7.6
   * - fs_hot_low
     - -0.84
     - 9.90
     - 8.5

The lolift testbench measures the lift of the quad's common source TP (the M5 drain) over the last LO period of a 20 ns run, with the RF port terminated and at rest.

.. list-table::
   :header-rows: 1

   * - corner, LO termination
     - LO per gate (V)
     - TP quiescent (V)
     - TP mean, lift (V)
     - TP peak, lift (V)
     - M5 VDSAT (V)
     - mean VDS - VDSAT (mV)
   * - tt, 100 ohm
     - 0.180
     - 0.113
     - 0.146, +0.033
     - 0.176, +0.063
     - 0.201
     - -55
   * - tt, open
     - 0.364
     - 0.113
     - 0.218, +0.105
     - 0.302, +0.189
     - 0.201
     - +17
   * - ss_cold_low, 100 ohm
     - 0.165
     - 0.086
     - 0.116, +0.029
     - 0.142, +0.055
     - 0.162
     - -46
   * - ss_cold_low, open
     - 0.363
     - 0.086
     - 0.194, +0.107
     - 0.279, +0.193
     - 0.162
     - +32

M6 gives the same figures as M5 on the schematic. With the termination the V-I pair keeps its triode margin at tt, and at ss_cold_low it misses the 50 mV rule by 4 mV. At ff_cold_high the mean sits 24 mV under VDSAT. A V-I pair of 96 um (against 72 um) with its replica widened in step gave -95 mV at tt, -79 mV at ss_cold_low and -62 mV at ff_cold_high, but cost 2 dB of gain at every corner (worst -2.7 dB at fs_hot_low). The 72 um pair was kept and the miss is listed (``cocmix:regions:vi_triode``). Without the termination M5 is saturated over most of the LO period at both corners, which is finding 1.

The headroom testbench at ss_cold_low puts the IF outputs at 0.277 V at the quiescent point (core IF node 1.156 V). The sink VDSAT is 0.080 V, so the quiescent margin is 197 mV. With the LO applied the output mean falls to 0.233 V, and at an RF input of -12 dBm (the P1dB limit) the trough reaches 0.115 V, 35 mV over VDSAT. That is under the 50 mV required at the P1dB trough. ss_hot_low keeps 33 mV and fs_hot_low 52 mV (``cocmix:regions:sink_trough``). In scratch decks of the conversion testbench at -12 dBm, the gain stayed within 0.5 dB of its -30 dBm value at every corner, so P1dB lies above the limit and the trough at the P1dB input itself is lower still. On the sized netlist the compression testbench puts P1dB at -5.54 dBm at ss_cold_low on SKY130 (Linearity, bandwidth and feedthrough testbenches, section Sign-off figures).

Runs on the sized netlist
-------------------------

The netlists generated by ``cocmix size`` and ``cocmix netlist`` were run on the schematic at the six locked corners, with lossless supply bond wires. With the 0.2 ohm that the supply bond wires now carry, gain and current move by about 0.01 dB and 0.2 % at tt (Linearity, bandwidth and feedthrough testbenches, sections Runs that stop and Sign-off figures). The SKY130 gain, current and trough margin come from ``make findings``. Its M5 margin comes from the lolift testbench, which ``make findings`` runs at tt and ss_cold_low, and at the other corners from ``signoff sim signoff/mixer_sky130.toml lolift --corner CORNER --schematic``. The SG13G2 figures come from ``signoff sim signoff/mixer_sg13g2.toml BENCH --corner CORNER --schematic`` with the conversion and headroom testbenches. The M5 margin is the LO-period mean of VDS less VDSAT of M5, and the triode rule asks for -50 mV or less. The trough margin is the IF trough at an RF input of -12 dBm less the sink's model VDSAT, against +50 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - sky130A gain (dB)
     - sky130A supply current (mA)
     - sky130A M5 margin (mV)
     - sky130A trough margin (mV)
     - ihp-sg13g2 gain (dB)
     - ihp-sg13g2 supply current (mA)
     - ihp-sg13g2 M5 margin (mV)
     - ihp-sg13g2 trough margin (mV)
   * - tt
     - 3.49
     - 9.73
     - -72
     - 191
     - 2.18
     - 10.51
     - not run
     - 217
   * - ss_hot_low
     - 1.47
     - 7.41
     - -112
     - 99
     - 3.15
     - 8.99
     - not run
     - -1
   * - ss_cold_low
     - 2.46
     - 9.39
     - -63
     - 80
     - -0.70
     - 11.10
     - not run
     - 116
   * - ff_cold_high
     - 7.24
     - 12.35
     - -29
     - 275
     - -0.23
     - 12.71
     - not run
     - 422
   * - sf_hot_low
     - -0.27
     - 9.26
     - -108
     - 222
     - 1.31
     - 13.44
     - not run
     - -39
   * - fs_hot_low
     - -1.37
     - 9.53
     - -127
     - 124
     - 1.42
     - 13.24
     - not run
     - 32

On SKY130 the LO lift at tt is +32 mV mean and +62 mV peak with the termination (M5 quiescent VDS 0.105 V, VDSAT 0.209 V), and +101 mV mean and +189 mV peak with it opened. At ss_cold_low it is +27 mV and +53 mV, and +101 mV and +189 mV opened. The sized SKY130 netlist meets the triode rule at every corner but ff_cold_high, where the mean sits 29 mV under VDSAT (``cocmix:regions:vi_triode``). Its wider follower keeps the sinks 80 mV or more over VDSAT at the -12 dBm trough. On SG13G2 the trough margin stays under 50 mV at ss_hot_low, sf_hot_low and fs_hot_low (``cocmix:regions:sink_trough``).

The predicted against simulated figures at tt and the drain voltages of M5 at tt are given in Sizing, section Predicted against simulated. The three SG13G2 budgets that led to the 854 um follower are given in Sizing, section SG13G2 output stack.

Findings of the sizer and the own runs
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 28 34

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - cocmix's own ngspice runs (tables, region check, ``cocmix sim``) loaded the SKY130 models without ``set ngbehavior=hsa`` from the kit's ngspice start-up file, which sets how a multi-finger device reads its width. On the generated netlist the conversion testbench then read 3.19 dB and 9.52 mA at tt, against 3.49 dB and 9.73 mA from ``signoff sim``. The one-finger devices of the tables read the same either way, so the sizes did not move.
     - The ``spiceinit`` of kits/sky130A/kit.tcl sets ``ngbehavior=hsa`` and ``ng_nomodcheck`` in every own run folder.
     - tests/sim.test runs the committed conversion testbench both ways at tt on both kits and holds the own run to ``signoff sim`` within 0.01 dB and 0.1 %. Without the hsa line the same comparison fails on SKY130 (3.188 dB). The worst region margin on SKY130 moved from +22.4 to +22.3 mV.
   * - 2
     - The sizer predicted P1dB as IIP3 - 9.6 dB, which gave -12.22 dBm on SG13G2, a miss of the -12 dBm limit. A sweep of the conversion testbench at tt compressed by 1 dB only at -10.4 dBm.
     - P1dB comes from the large-signal IF fundamental of the switch pair over LO and RF phases, against a linear part fitted at 50 and 100 mV (Sizing, section Method). It reads -10.01 dBm on SG13G2 and -6.20 dBm on SKY130 at tt, where the sink clipping at ss, -40 C, 1.62 V (-7.33 dBm) comes first.
     - tests/size.test checks that the IF current is linear at small amplitude and that the search lands where the fundamental is 1 dB under the fitted line. ``cocmix sim`` compares the P1dB predicted for tt with the compression testbench: -6.20 against -5.79 dBm on SKY130, -10.01 against -10.34 dBm on SG13G2 (Linearity, bandwidth and feedthrough testbenches, section Predicted against simulated).
   * - 3
     - A V-I overdrive of 0.25 V was refused as "past the table", although its quiescent VDS is 0.092 V. The bisection of the common source probed VDS under the table's lowest 0.05 V.
     - Under the table's lowest VDS the triode current is taken as linear in VDS.
     - tests/size.test sizes the 0.25 V overdrive and still refuses 0.12 V, whose quiescent VDS lies under the table, with the budget line named.
   * - 4
     - The sizer judged headroom at a fixed ss, -40 C, whatever the spec's temperature range, and ``cocmix sim`` ran at the locked tt corner whatever the spec's supply.
     - Headroom is judged at the low supply and both ends of the spec's range, and ``cocmix sim`` runs at the spec's nominal supply and typical temperature (Sizing, section Corners).
     - tests/size.test sizes a spec of -55 to 150 C, whose outputs at ss, -55 C sit 8.6 mV lower and whose P1dB prediction falls from -7.33 to -8.30 dBm.
   * - 5
     - The specification's study: the SKY130 locked corners run the high supply at 1.98 V, 30 mV over the 1.95 V at which "SkyWater SKY130 PDK documentation", Device Details, 1.8V NMOS FET, gives the SPICE models as valid. The SG13G2 high corners run at 1.32 V, under the 1.5 V of the low-voltage devices (SG13G2 ngspice model library, Low Voltage MOS Transistors). A spec at 2.0 V nominal sized on SKY130 without a word before this check.
     - kits/KIT/kit.tcl gives ``supply_rating`` with its volts and source. The spec check refuses a high supply above the greater of the rating and the highest locked corner supply, so the shipped SKY130 spec stays accepted at 1.98 V and the limit of the specification is not changed.
     - tests/spec.test refuses spec_high_supply_sky130 (2.0 V nominal, 2.2 V high) and spec_high_supply_sg13g2 (1.5 V nominal), and accepts both shipped specs.
   * - 6
     - ``cocmix sim`` of a trial spec with temperatures from 30.5 C predicted IIP3 9.08 dBm against 1.26 dBm simulated and exited 0, because the pending row of the shipped spec's IIP3 miss excused every spec.
     - A prediction, agreement or region row of signoff/pending names the spec path and the first 12 digits of its sha256 first, and excuses only that spec.
     - tests/sim.test runs the shipped SKY130 spec and spec_warm_range side by side: the shipped run exits 0 with its IIP3 miss listed, the trial exits 1 with IIP3 printed as MISS (9.076 against 1.255 dBm in the run for the third review's repairs).
   * - 7
     - The third review's draw of ten netlist changes left three that no row sees: XM7 at half width, XCDB at half width, XCDB off. The conversion testbench at tt on the patched netlists gives an IF output DC offset of -31.7 mV for the narrowed follower (+0.001 mV shipped) and moves the on-chip supply ripple from 9.708 mV to 9.725 and 9.733 mV for the two decoupling changes.
     - None yet: the IF output offset is not an own target, and the supply ripple does not see the decoupling. The three stay on signoff/pending.
     - ``cocmix:fault:follower_narrowed``, ``cocmix:fault:decoupling_narrowed`` and ``cocmix:fault:decoupling_reversed`` in signoff/pending, with the figures.
