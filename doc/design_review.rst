Design review
=============

Findings of the plan review
---------------------------

The plan of gilbert_mixer was reviewed against the specification before any design work (Design review of the architecture). Each finding of that review is listed with the case that showed it, its severity, the fix and the test or run that covers it. The figures of the failing cases are those of the plan review, recorded in commit 4d3b1e4.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 30 32

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - With -1.9 dBm of LO on unterminated gates (0.36 V a side) the quad's common source follows the higher gate, the V-I pair leaves triode and the gain rises 2 to 5 dB above the quiescent prediction.
     - high
     - A 100 ohm poly termination (RT, res_generic_po) across LOP and LON halves the gate swing. Sizing uses the LO-period mean of VDS.
     - The lolift testbench with and without RT (section Runs on the sized netlist). tests/size.test holds the sizer's lift to a transient of gilbert_core alone (:doc:`sizing`, sections Method and Predicted against simulated).
   * - 2
     - The triode test used VT, so a V-I device with VDS = 0.30 V passed while saturated.
     - medium
     - Triode means VDS <= VDSAT - 50 mV with the model's VDSAT. The diode replica of branch A is judged as saturated.
     - The lolift testbench prints the LO-period mean of VDS against the quiescent VDSAT of M5 and M6. The region check judges the NMOS devices at tt only, with the model's VDSAT and M12 as saturated (:doc:`regions`, sections Rules and Verdict).
   * - 3
     - The IF bandwidth testbench stopped at 400 MHz of IF and found no -3 dB point for a 600 MHz pole.
     - high
     - Tones with Schroeder phases reach past the predicted bandwidth, and the top tone's IF is printed as a lower bound when no tone crosses (:doc:`benches`, section IF bandwidth testbench).
     - The ifband testbench finds a crossing at all six corners of both kits (:doc:`benches`, section IF bandwidth testbench). tests/ifband.test reads a single-pole stand-in and the bound (:doc:`benches`, section Tests).
   * - 4
     - A beta-multiplier reference rose to 1.6 to 2.2 times its typical current at 125 C with low resistors, so the total reached 16.7 to 24.6 mA.
     - high
     - The reference is I = VGS(MR1)/RREF, a gate-source voltage over a high-sheet poly resistor. It has no 1/(mu R^2) term and falls slightly when hot. The six locked corners include hot corners with low resistors.
     - The conversion testbench at the six locked corners in ``signoff run`` (supply current in section Runs on the first-cut netlist). The sweep over supplies, temperatures and resistor corners is given in :doc:`sweep`.
   * - 5
     - In this SKY130 library sf is a fast NMOS, so no signed-off corner had a slow NMOS at cold.
     - medium
     - The locked corners are tt, ss_hot_low, ss_cold_low, ff_cold_high, sf_hot_low and fs_hot_low.
     - ``signoff run signoff/mixer_sky130.toml`` runs every row at all six. The device tables cover the process and temperature of every locked corner (:doc:`tables`, section Device tables).
   * - 6
     - M1 narrowed to 0.7 of its width gave -43 to -68 dBm of LO at the IF load, inside the -30 dBm limit, so the fault cannot fail the row.
     - high
     - The fault is simulated as specified, and the design is not weakened. Where the locked row does not catch it, a target of the design on the same figure, between the clean worst sample and the faulted one, stands in.
     - The [[fault]] entry quad_device_narrowed of both configurations, caught by the locked row on SKY130 and by ``make check-feedthrough`` on SG13G2 (:doc:`benches`, section Faults of the feedthrough row). Its layout part is open (``cocmix:fault:quad_device_narrowed:layout``).
   * - 7
     - 25 minutes on eight cores is about 100 minutes on two.
     - high
     - A budget of 100 core-minutes, measured on two cores. The compression testbench loops over its levels in one ngspice session (:doc:`benches`, section Compression testbench).
     - .ci/run on a clean clone, pinned to two cores with taskset, stays inside the budget (section CI time).
   * - 8
     - The SG13G2 output stack did not close at slow, cold, 1.08 V. The follower output sat at 0.16 V.
     - medium
     - The budget counts the LO-applied current, the LO is terminated, and the follower carries 3.5 mA a side. Sinks are judged at the P1dB trough.
     - ``cocmix size`` sizes the SG13G2 stack (:doc:`sizing`, section SG13G2 output stack), and the headroom testbench measures both kits. The trough missed the sink rule at three SG13G2 corners until the budgets of 8b8d8fc (:doc:`sizing`, section Region misses and gain spread).
   * - 9
     - The tables did not sweep VSB, so the follower VGS was 66 mV low and gmb was wrong.
     - medium
     - The tables sweep VSB from 0 to 0.8 V.
     - The VSB sweep and the follower VGS at two values of VSB (:doc:`tables`, sections Device tables and Figures). The sizer solves the follower's source voltage with its own VSB (:doc:`sizing`, section Method).

Only gilbert_core is laid out so far, and it passes DRC, LVS and extraction in ``signoff run signoff/mixer_sky130.toml``.

Cases from the second review
----------------------------

The second review of the plan gave two failing cases. Both are fixed, the first at the locked corners only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 32 34

   * - No.
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 1
     - Every testbench starts from a DC operating point with VDD at its final value, so a reference that cannot leave its zero-current state still passes.
     - The start-up testbench, benches/sky130A/startup.sp, ramps VDD from 0 V on every node in 10 ns and in 10 us. IREF (the voltage on RREF) and the supply current must settle within 1 % of the powered operating point.
     - tests/startup_corners.test at the six locked corners, worst ratio 1.000. Without the start-up device (fault ``startup_device_removed``) the test fails, with IREF under 1e-5 of its value at five corners. fs_hot_low starts through leakage. Sweep crossings: :doc:`sweep`, section Start-up at the crossings.
   * - 2
     - A specification off the 100 MHz grid (RF 2.45, LO 2.35 GHz) was accepted with a 10 ns window of 23.5 LO periods. Half a bin off, -28 dBm of feedthrough would print 3.9 dB low, about -32 dBm.
     - ``cocmix benches`` derives every tone from the specification and sets each window to a whole number of periods of the tones' greatest common divisor. Tones off whole hertz and windows over 1 us are refused (the README, section Testbenches).
     - tests/benches.test runs the ISM-centre specification, which gets a 20 ns window, on a stand-in that adds an LO tone at 2.35 GHz. The gain reads to 0.0007 dB, and a 10 ns window moves it by 0.27 dB.

Runs: tests/startup_corners.test (``make check-startup``), commit 4d3b1e4, and tests/benches.test, commit 69b5ee4.

Findings of the first-cut netlist
---------------------------------

The first-cut SKY130 netlist predates the sizer. With its first decoupling, four 30 x 30 um MIM capacitors (about 7 pF) straight across VDD and VSS, the followers oscillated at ff_cold_high. The loop was found with 60 ns transients of the conversion testbench at ff_cold_high, run in ngspice on copies of the deck that are not kept in the repository. Each copy changed one part of the supply network.

.. list-table::
   :header-rows: 1

   * - supply network
     - transient at ff_cold_high
   * - first decoupling
     - large oscillation, IFP from -0.26 V to 0.85 V, on-chip VDD from 1.70 V to 2.25 V
   * - shorter VSS bond wire
     - oscillation stops
   * - shorter VDD bond wire
     - oscillation remains
   * - ideal 100 pF across the supply
     - oscillation stops
   * - 10 to 40 pF of pure capacitance
     - oscillation remains
   * - damped decoupling
     - IFP within 0.42 to 0.56 V, VDD within 11 mV

Runs: conversion testbench, 60 ns at ff_cold_high, commit 4d3b1e4.

The loop therefore closes through the ground inductance. The decoupling is now four nfet_01v8 gate capacitors (150/4 um, about 20 pF together) behind a 10 ohm res_generic_po damping resistor (XRCD). The conversion testbench prints the peak-to-peak on-chip supply ripple over its window (section Runs on the first-cut netlist). A separate stability check is not built yet (``cocmix:stability``).

Runs on the first-cut netlist
-----------------------------

``make findings`` runs ``signoff sim signoff/mixer_sky130.toml BENCH --corner CORNER --schematic`` for the conversion, lolift and headroom testbenches. Its schematic figures on the first-cut netlist are kept below as they were. The conversion testbench ran at the locked corners with RF at -30 dBm and LO at -1.9 dBm.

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

Runs: ``make findings`` on the first-cut netlist, commit 4d3b1e4.

M6 gives the same figures as M5 on the schematic. With the termination the V-I pair keeps its triode margin at tt, and at ss_cold_low it misses the 50 mV rule by 4 mV. At ff_cold_high the mean sits 24 mV under VDSAT. A V-I pair of 96 um (against 72 um) with its replica widened in step gave -95 mV at tt, -79 mV at ss_cold_low and -62 mV at ff_cold_high, but cost 2 dB of gain at every corner (worst -2.7 dB at fs_hot_low). The 72 um pair was kept, and the triode margin of 85 mV of 8b8d8fc meets the rule at the six corners (:doc:`sizing`, section Region misses and gain spread). Without the termination M5 is saturated over most of the LO period at both corners, which is finding 1.

The headroom testbench at ss_cold_low puts the IF outputs at 0.277 V at the quiescent point (core IF node 1.156 V). The sink VDSAT is 0.080 V, so the quiescent margin is 197 mV. With the LO applied the output mean falls to 0.233 V, and at an RF input of -12 dBm (the P1dB limit) the trough reaches 0.115 V, 35 mV over VDSAT. That is under the 50 mV required at the P1dB trough. ss_hot_low keeps 33 mV and fs_hot_low 52 mV (met at every sweep point since cfb134b, :doc:`sweep`, section Findings). The conversion testbench was also run at -12 dBm at every locked corner, on copies of the deck that are not kept in the repository. The gain stayed within 0.5 dB of its -30 dBm value, so P1dB lies above the limit and the trough at the P1dB input itself is lower still. The compression testbench gives P1dB of the sized netlist at every corner (:doc:`benches`, section Sign-off figures).

Runs on the sized netlist
-------------------------

The netlists generated by ``cocmix size`` and ``cocmix netlist`` were run on the schematic at the six locked corners, with lossless supply bond wires. The supply bond wires now carry a series loss. Its effect on the gain at tt is given in :doc:`benches`, section Runs that stop, and it lowers the current at tt by about 0.2 % (:doc:`benches`, section Sign-off figures). The M5 margin is the LO-period mean of VDS less VDSAT of M5. The trough margin is the IF trough at an RF input of -12 dBm less the sink's model VDSAT. Both are held to the rules of :doc:`regions`, section Rules.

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

.. list-table::
   :header-rows: 1

   * - kit
     - figures
     - run
     - commit
   * - sky130A
     - gain, supply current, trough margin, and M5 margin and LO lift at tt and ss_cold_low
     - ``make findings``
     - 69b5ee4
   * - sky130A
     - M5 margin at the other corners
     - ``signoff sim signoff/mixer_sky130.toml lolift --corner CORNER --schematic``
     - 69b5ee4
   * - ihp-sg13g2
     - gain, supply current, trough margin
     - ``signoff sim signoff/mixer_sg13g2.toml BENCH --corner CORNER --schematic`` with the conversion and headroom testbenches
     - a84b3d0

On SKY130 the LO lift at tt is +32 mV mean and +62 mV peak with the termination (M5 quiescent VDS 0.105 V, VDSAT 0.209 V), and +101 mV mean and +189 mV peak with it opened. At ss_cold_low it is +27 mV and +53 mV, and +101 mV and +189 mV opened. The sized SKY130 netlist meets the triode rule at every corner but ff_cold_high, where the mean sits 29 mV under VDSAT (met at every sweep point since cfb134b, :doc:`sweep`, section Findings). Its wider follower keeps the sinks 80 mV or more over VDSAT at the -12 dBm trough. On SG13G2 the trough margin stays under 50 mV at ss_hot_low, sf_hot_low and fs_hot_low (met at every sweep point since cfb134b, :doc:`sweep`, section Findings).

The predicted against simulated figures at tt and the drain voltages of M5 at tt are given in :doc:`sizing`, section Predicted against simulated. The three SG13G2 budgets that led to the present follower are given in :doc:`sizing`, section SG13G2 output stack.

Findings of the sizer and the own runs
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 1
     - cocmix's own ngspice runs (tables, region check, ``cocmix sim``) loaded the SKY130 models without ``set ngbehavior=hsa``, so multi-finger devices read another width and the conversion testbench read low at tt (:doc:`sizing`, section Own runs).
     - The ``spiceinit`` of kits/sky130A/kit.tcl sets ``ngbehavior=hsa`` and ``ng_nomodcheck`` in every own run folder. The one-finger devices of the tables read the same either way (:doc:`tables`).
     - tests/sim.test holds the own conversion run at tt to ``signoff sim`` on both kits, and fails on SKY130 without the hsa line (:doc:`sizing`, section Own runs). The region margin barely moved (:doc:`regions`).
   * - 2
     - The sizer took P1dB from IIP3 by the pure-cubic rule, which missed the P1dB limit on SG13G2 while a sweep of the conversion testbench at tt compressed by 1 dB only above the limit (:doc:`sizing`, section Method).
     - P1dB is taken from the large-signal IF fundamental of the switch pair over LO and RF phases, or from the sink clipping where that comes first (:doc:`sizing`, sections Method and Predictions and limits).
     - tests/size.test checks the fitted linear part and the 1 dB point of the search. ``cocmix sim`` holds the typical prediction to the compression testbench (:doc:`sizing`, section Predicted against simulated).
   * - 3
     - A V-I overdrive of 0.25 V was refused as "past the table", although its quiescent VDS is 0.092 V. The bisection of the common source probed VDS under the lowest tabled VDS.
     - Under the lowest tabled VDS the triode current is taken as linear in VDS (:doc:`sizing`, section Method).
     - tests/size.test sizes the 0.25 V overdrive and still refuses 0.12 V, whose quiescent VDS lies under the table, with the budget line named.
   * - 4
     - The sizer judged headroom at a fixed ss, -40 C, whatever the spec's temperature range, and ``cocmix sim`` ran at the locked tt corner whatever the spec's supply.
     - Headroom is judged at the low supply and both ends of the spec's range, and ``cocmix sim`` runs at the spec's nominal supply and typical temperature (:doc:`sizing`, section Corners).
     - tests/size.test sizes a spec of -55 to 150 C (:doc:`sizing`, section Corners).
   * - 5
     - On SKY130 the locked high corners run above the supply for which the kit rates its models, on SG13G2 (1.32 V) under it (the README, section Specification). A spec at 2.0 V nominal was sized on SKY130 without a warning.
     - kits/KIT/kit.tcl gives ``supply_rating`` with its volts and source. The spec check refuses a high supply above the greater of the rating and the highest locked corner supply, so the shipped specs and the limits of the specification stand.
     - tests/spec.test refuses spec_high_supply_sky130 (2.0 V nominal, 2.2 V high) and spec_high_supply_sg13g2 (1.5 V nominal), and accepts both shipped specs.
   * - 6
     - ``cocmix sim`` of a trial spec with temperatures from 30.5 C predicted IIP3 9.08 dBm against 1.26 dBm simulated and exited 0, because the pending row of the shipped spec's IIP3 miss excused every spec.
     - A prediction, agreement or region row of signoff/pending names the spec and excuses only that spec (:doc:`sizing`, section Predicted against simulated).
     - tests/sim.test runs the shipped SKY130 spec and spec_warm_range side by side. The shipped run exits 0 with its IIP3 miss listed, and the trial exits 1 with IIP3 printed as MISS (9.076 against 1.255 dBm).
   * - 7
     - Three of the ten netlist changes drawn in the third review are seen by no row: XM7 at half width, XCDB at half width and XCDB off (table below).
     - None. The IF output offset is not a target yet, and the supply ripple does not see the decoupling, so the three stay in signoff/pending.
     - ``cocmix:fault:follower_narrowed``, ``cocmix:fault:decoupling_narrowed`` and ``cocmix:fault:decoupling_reversed`` in signoff/pending, with the figures.
   * - 8
     - A quasi-static .noise estimate outside the project put the SKY130 SSB noise figure over the 14 dB stretch row at four corners, mostly through transistor noise.
     - None. The stretch row gates nothing.
     - ``cocmix:benches:noise`` in signoff/pending.

The conversion testbench at tt on the patched netlists of finding 7 gave these figures against the shipped netlist.

.. list-table::
   :header-rows: 1

   * - change
     - figure
     - shipped
     - patched
   * - XM7 at half width
     - IF output DC offset
     - +0.001 mV
     - -31.7 mV
   * - XCDB at half width
     - on-chip supply ripple
     - 9.708 mV
     - 9.725 mV
   * - XCDB off
     - on-chip supply ripple
     - 9.708 mV
     - 9.733 mV

Runs: finding 3 from ``cocmix size`` and tests/size.test, commit dd2e08d. Finding 6 from ``cocmix sim`` and tests/sim.test, and finding 7 from the conversion testbench at tt on the patched netlists, commit 336d957.

Survivors of the fourth review
------------------------------

The random draw of netlist changes in the fourth review left four survivors in the bias network of SKY130, which no row and no own check read. The operating-point check of ``cocmix sim`` (:doc:`regions`, section Operating point) holds every bias branch to the current of the sizes, and it was run on each survivor at f950625 (Bias survivors of the fourth review, in doc/records).

.. list-table::
   :header-rows: 1

   * - change
     - verdict of the check
     - figure
   * - XMP3B at half width
     - caught
     - XMP3B 25.5 uA (-49.0 %), XM9 74.0 uA (-26.0 %), XM10 and XM11 2704 uA (-22.7 %)
   * - XMP2 at twice its width
     - caught
     - XMR1 49.7 uA (-0.6 %) against 30.9 uA shipped, so the listed rows of XMP2 and XMR1 are met and fail the run
   * - XMP2 at half width
     - survives
     - XMR1 17.4 uA (-65.2 %) against 30.9 uA shipped, under the listed miss of XMP2 and XMR1; XMP1 44.7 uA (-10.5 %) stays inside the bar
   * - XCDD at half width
     - survives
     - none; the device carries no current, and the table equals the shipped one

The shipped SKY130 reference already misses the check, because XMP2 is in triode at tt (VSD 0.154 V against a VDSAT of 0.288 V) and XMR1 carries 30.9 uA instead of 50 uA. The XMP2 changes are therefore seen through its listed rows only. Once the reference keeps XMP2 in saturation, a halved XMP2 is expected to halve the current of XMR1, far past the bar, but no such reference has been run. The two survivors stand in signoff/pending as ``cocmix:fault:reference_mirror_halved`` and ``cocmix:fault:decoupling_fourth_narrowed``.

CI time
-------

The CI budget is 100 core-minutes on two cores (finding 7 of the plan review). .ci/run was timed on a clean clone, on eight cores and pinned to two cores with taskset. Processor time is the user and system time of the two-core run. Every run stays inside the budget.

.. list-table::
   :header-rows: 1

   * - testbenches in the run
     - eight cores
     - two cores
     - processor time on two cores
     - commit
   * - before the two-tone and compression testbenches
     - 3 min 18 s
     - 3 min 21 s
     - 4.5 core-minutes
     - 90188b4
   * - with the two-tone and compression testbenches
     - 5 min 8 s
     - 7 min 30 s
     - 12.4 core-minutes
     - 1e392a8
   * - with the IF bandwidth and feedthrough testbenches and the feedthrough faults
     -
     - 16 min 30 s
     - 29.2 core-minutes (1707.7 s user, 46.8 s system)
     - e9e693d

.. list-table::
   :header-rows: 1

   * - part of the run
     - time
     - commit
   * - ``cocmix size``, one kit
     - about 10 s
     - 90188b4
   * - conversion testbench at the six corners, in the sign-off run
     - 2 s
     - 4d3b1e4
   * - runs at tt in ``cocmix sim`` and stand-in tests of the two-tone and compression testbenches
     - under 1 core-minute
     - e2a3925

The processor time of the two-tone, compression, IF bandwidth and feedthrough testbenches at their corners is given in :doc:`benches`, section Tests. The four feedthrough faults of each kit run the 30 samples again, each in a copy of the project (:doc:`benches`, section Faults of the feedthrough row).
