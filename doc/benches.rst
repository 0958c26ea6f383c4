Linearity, bandwidth and feedthrough testbenches
================================================

The IIP3, P1dB, IF bandwidth and LO feedthrough rows are measured by ngspice decks that ``cocmix benches`` writes from the spec, benches/KIT/twotone.sp, compression.sp, ifband.sp and feedthrough.sp. All share the sources, bond wires, IF load and simulator options of the conversion testbench (cocmix/benches.tcl), take the LO from the spec, and read each IF tone by correlating the differential load voltage over a whole-period window with no window function. Powers are available powers from the 100 ohm differential source and powers into the 100 ohm differential load.

Two-tone testbench
------------------

Two RF tones of equal available power lie a quarter of the IF either side of the spec's RF, in series in each side of the source. With the shipped specs the tones are 2.375 and 2.425 GHz, the IF tones fall at 75 and 125 MHz, and the third-order products 2f1-f2 and 2f2-f1 at 25 and 175 MHz. A spacing of half the IF keeps the four IF tones apart and above zero, keeps the second-order beat (50 MHz) off every bin that is read, and puts all four tones far inside the IF bandwidth (the sizer predicts 1.1 to 1.7 GHz), so the two products see nearly the same gain. The tones lie on a 25 MHz grid, so the window is 40 ns after 40 ns of settling, 8000 samples of 5 ps.

The deck makes three runs:

.. list-table::
   :header-rows: 1

   * - run
     - level a tone
     - figures
   * - RF off (``rf_on = 0``)
     - none
     - floor_lower_dbm, floor_upper_dbm, the numerical floor at the two product bins
   * - spec level
     - rf_dbm (-30 dBm)
     - fund_lower_dbm, fund_upper_dbm, im3_lower_dbm, im3_upper_dbm, iip3_lower_dbm, iip3_upper_dbm, floor_margin_db, iip3_dbm
   * - 5 dB above
     - rf_dbm + 5 (-25 dBm)
     - the same with suffix _plus5, iip3_plus5_dbm

Lower and upper name the side of the RF. Each intercept pairs a product with the fundamental beside it, IIP3 = Pin + (Pfund - Pim3)/2, and iip3_dbm is the lower of the two, read at the spec's level. The row is read at the spec's level because that is the level the receiver sizes its gain at, 21 dB (SKY130) and 20 dB (SG13G2) under the worst P1dB, where third order should dominate. The run 5 dB above gives the slopes fund_lower_slope, fund_upper_slope, im3_lower_slope and im3_upper_slope in dB per dB. A fundamental slope outside 0.9 to 1.1 or a product slope outside 2.5 to 3.5 is printed on a line of its own, ``twotone: slope of the upper product is 2.49262 dB/dB, outside 2.5 to 3.5``, and the figure is kept.

The floor margin is the lesser of the two products over its own floor bin at the spec's level. Under 10 dB the deck prints ``twotone: iip3_dbm void, ...`` in place of iip3_dbm, so the row has no figure and fails. The RF-off floor lies at -190 to -282 dBm, 89 dB or more under the products. It shows that the LO alone puts nothing into the product bins. The error that the time step adds with the RF on is read from the halved-step runs below.

Compression testbench
---------------------

The deck runs the conversion testbench's single tone in one ngspice session and moves the level with ``alterparam rf_dbm`` and ``reset``. The first run, at the spec's RF level (-30 dBm), gives the small-signal gain gain_ref_db. The level then rises in 3 dB steps and stops at the first level whose gain lies 1 dB or more under gain_ref_db. Bisection of that bracket goes on until it is 0.1 dB wide, and p1db_dbm is interpolated in dB between its ends. A gain above gain_ref_db counts as uncompressed, so expansion is never taken for the 1 dB point, and the largest rise is printed as expansion_db.

No level above the bracketing step is ever run, so a run that would stop converging higher up cannot void a bracketed figure. The steps go up to the P1dB limit plus 12 dB (0 dBm). A crossing that is not bracketed there prints ``compression: FAILED, the gain never fell 1 dB under the small-signal gain up to 0 dBm, so there is no p1db_dbm`` and no figure. Each run is 20 ns with a 10 ns window, and a measurement takes 13 to 16 runs.

IF bandwidth testbench
----------------------

The deck drives 24 RF tones at once, in series in each side of the source, with Schroeder phases to keep the crest factor low. The tones are placed by their IF. The spec's IF (100 MHz) is the reference, and the others lie a quarter of the IF above each multiple of it, from 25 MHz up to the last one under the LO (2225 MHz), so the RF runs from 2.325 to 4.525 GHz. Every RF tone also mixes with the other harmonics of the LO. On this grid the product of a tone with twice the LO, at the LO minus its IF, falls at 75 MHz past a multiple of 100 MHz (or at 2200 MHz for the reference), never on a bin that is read. ``cocmix benches`` checks the products with the LO's harmonics 0, 2, 3, 4 and 5 against every bin read and refuses a spec where one lands. An IF of 200 MHz is refused, for example, because the 50 MHz tone's image falls on the 2250 MHz tone. The window is 40 ns after 40 ns of settling.

Each tone is 20 dB under the spec's RF level, -50 dBm, so the 24 tones carry -36.2 dBm in all, 24 dB under the P1dB limit. The deck prints the gain at every tone on lines such as ``ifband: 1325 MHz IF, gain 0.488731 dB``, and gain_ref_db at 100 MHz. bw_mhz is the first IF above 100 MHz whose gain lies 3 dB or more under gain_ref_db, interpolated in dB from the tone below it. When no tone falls that far, the deck prints ``ifband: bw_mhz is a lower bound, the gain stays within 3 dB of its 100 MHz value up to 2225 MHz`` and then bw_mhz = 2225. The row's minimum is then met by a bound, which is sound for a minimum. cocmix's own comparisons read the bound line and never take that figure for a crossing. Empty bins at 50 and 2250 MHz give floor_dbm, and a tone within 20 dB of it voids the figure. At tt the floor lay 77 dB (SKY130) and 80 dB (SG13G2) under the weakest tone. A gain_ref_db more than 20 dB under the spec's conversion gain minimum (-24 dB with the shipped specs) voids the figure too, because a core that is off reads as a flat response and would otherwise pass as a lower bound. The deck then prints a line such as ``ifband: bw_mhz void, the gain at 100 MHz is -85.2 dB, more than 20 dB under the conversion gain limit of -4 dB``, and ``cocmix benches`` refuses a spec without ``limits conversion_gain min``.

From ``signoff run signoff/mixer_sky130.toml`` and ``signoff run signoff/mixer_sg13g2.toml`` of this change, on the schematic, with the gain at 100 MHz from the same runs. The limit is 150 MHz, and every corner found a crossing.

.. list-table::
   :header-rows: 1

   * - corner
     - sky130A bw_mhz
     - sky130A gain_ref_db
     - ihp-sg13g2 bw_mhz
     - ihp-sg13g2 gain_ref_db
   * - tt
     - 1327.9
     - 3.48
     - 1118.9
     - 2.18
   * - ss_hot_low
     - 1004.6
     - 1.47
     - 802.2
     - 3.14
   * - ss_cold_low
     - 1544.6
     - 2.45
     - 1604.4
     - -0.73
   * - ff_cold_high
     - 1774.2
     - 7.22
     - 1540.8
     - -0.23
   * - sf_hot_low
     - 1450.7
     - -0.29
     - 1077.1
     - 1.29
   * - fs_hot_low
     - 1450.4
     - -1.38
     - 1047.0
     - 1.40
   * - worst, margin
     - 1004.6 at ss_hot_low, 854.6 MHz
     -
     - 802.2 at ss_hot_low, 652.2 MHz
     -

The gain at 100 MHz agrees with the conversion testbench's gain_db at -30 dBm at tt (3.48 and 2.17 dB), so the 24 tones at -50 dBm leave the core linear.

The figure contains the RF input network. Each RF tone reaches the V-I gates through 50 ohm, the ideal DC block and a 1 nH bond wire, against the gate capacitance of M5 and M6 and the bias resistors. That network is a series resonance well above the band, so the gate voltage rises with the RF frequency. The second .ac run of benches/KIT/ifpath.sp (below) measures it from the RF source to the gates with the LO frozen, and prints gate_rise_db from the spec's RF to the RF whose IF is the IF path's own -3 dB frequency. At tt it was +0.25 dB on SKY130 (2.4 to 3.44 GHz) and +0.08 dB on SG13G2 (2.4 to 3.36 GHz). The rise lifts the high tones, and with the SKY130 gain falling 0.32 dB per 100 MHz near its crossing it moves that figure up by roughly 80 MHz. The lab's package and board change this network, so the bandwidth should be measured again with their model.

Second simulation of the bandwidth
----------------------------------

benches/KIT/ifpath.sp runs the IF path alone in .ac. The LO port is held at a DC difference of 0.359 V, the gate amplitude of -1.9 dBm of LO into a matched 100 ohm termination, by a DC current from LON to LOP that the deck sets from a first operating point, so one switch of each pair conducts. A differential test current is fed into the core's IF nodes (``xdut.ifcp``, ``xdut.ifcn``), and the deck prints the -3 dB frequencies of the core's IF nodes (core_bw_mhz) and of the load (path_bw_mhz), both relative to 100 MHz. A second .ac run turns the test current off and a source at the RF port on, for gate_rise_db. benches/KIT/ifband_frozen.sp runs the 24 tones of the ifband deck at their IF frequencies into the RF port with the LO frozen in the same way, and reads them as the ifband deck does (frozen_bw_mhz). ``cocmix sim`` runs all three at tt. From ``bin/cocmix sim`` of this change:

.. list-table::
   :header-rows: 1

   * - figure
     - sky130A
     - ihp-sg13g2
   * - bw_mhz, the ifband transient
     - 1328 MHz
     - 1119 MHz
   * - frozen_bw_mhz, the tones through the frozen quad
     - 1155 MHz
     - 1062 MHz
   * - path_bw_mhz, .ac of the IF path
     - 1140 MHz
     - 1060 MHz
   * - core_bw_mhz, .ac at the core's IF nodes
     - 1153 MHz
     - 1070 MHz
   * - if_bandwidth predicted by the sizer
     - 1692 MHz
     - 1136 MHz

The transient bandwidth must lie within 15 % of path_bw_mhz. SG13G2 meets it (+5.5 %) and SKY130 misses it (+16.5 %), listed as ``cocmix:agreement:sky130A:bw_mhz``. The frozen transient lies within 1.3 % of the .ac run on SKY130 and 0.2 % on SG13G2, and ``cocmix sim`` holds it to 5 %. The reading of the tones therefore agrees with .ac, and the difference comes with the switching of the quad and with the RF input network above. With the LO running, the SKY130 response follows a single pole near 1.33 GHz from 625 MHz up, against 1.14 GHz frozen. The IF node sees the drains of an on and an off switch in both cases, so the capacitances of the two states alone do not explain it. One candidate is the crossover in each LO half period, when all four switches conduct and the quad's common sources join IFCP to IFCN, which loads the IF nodes for part of the period. It was not run apart. The sizer's 1692 MHz on SKY130 misses the transient by -21.5 % against 15 % (``cocmix:prediction:sky130A:bw_mhz``). Its IF-node capacitance is a budget per micrometre of quad width, and even the .ac run gives 1140 MHz, so the budget is low on SKY130.

LO feedthrough testbench
------------------------

The RF port is terminated in 50 ohm a side behind its DC blocks and bond wires and carries no signal. The LO is driven as in the conversion testbench. The deck reads the LO bin (2.3 GHz) of the differential load voltage over a 10 ns window after 10 ns and prints lo_if_dbm, the power at twice the LO as lo2_if_dbm, and the empty bin one window resolution above the LO (2.4 GHz) as floor_dbm. The bench's ``as_printed`` lists lo_if_dbm, since the row is a negative maximum. Without mismatch both halves of the schematic are identical, so the LO cancels at the differential load. The deck at tt gave -278 dBm on SKY130 and -281 dBm on SG13G2, with floor_dbm at -275 and -282 dBm, the numerical floor. The mismatch samples are the measurement. A figure on the floor would be an upper bound on the true feedthrough, which is safe for a maximum.

The row's samples = 30 makes signoff run the deck at tt on 30 fixed-seed mismatch samples. From ``signoff sim signoff/mixer_KIT.toml feedthrough --corner tt --schematic --samples 30`` of this change (build/signoff/mixer_KIT.sim.feedthrough/spec/values.csv), in dBm, with the mean and sigma of the dBm figures:

.. list-table::
   :header-rows: 1

   * - kit
     - worst
     - mean
     - sigma
     - margin to -30 dBm
   * - sky130A
     - -44.84 (sample 1)
     - -57.15
     - 8.95
     - 14.84 dB
   * - ihp-sg13g2
     - -41.68 (sample 15)
     - -51.27
     - 9.27
     - 11.68 dB

The 30 samples, sorted from the worst, in dBm:

.. list-table::
   :header-rows: 1

   * - kit
     - samples
   * - sky130A
     - -44.8, -47.1, -47.8, -49.8, -50.2, -50.8, -50.8, -51.5, -52.8, -53.0, -53.4, -53.9, -54.0, -54.2, -54.5, -54.6, -55.5, -56.0, -57.6, -57.8, -58.2, -59.2, -61.1, -61.4, -63.0, -63.0, -66.0, -66.7, -76.2, -89.2
   * - ihp-sg13g2
     - -41.7, -41.7, -41.8, -42.3, -43.5, -43.9, -45.2, -45.6, -45.7, -46.0, -46.3, -47.4, -48.5, -49.5, -49.7, -49.8, -50.4, -51.3, -51.5, -52.8, -54.1, -54.4, -54.4, -54.6, -55.3, -56.1, -56.4, -57.5, -78.9, -81.8

tests/feedthrough.test runs the SKY130 deck on a stand-in with set tones at the LO, one bin above and below it, and twice the LO. A 1 mV LO tone reads its hand power at the load within 0.05 dB (-53.36 dBm, with the two bond wires counted), a larger or smaller tone in either neighbouring bin leaves the LO figure alone, and a missing or garbled figure fails.

Faults of the feedthrough row
-----------------------------

Four faults change one device of the core in the netlist writer (cocmix/netlist.tcl), each a patch in tests/faults/ whose first lines say that it is a deliberate test bug. quad_device_narrowed draws XM1 at 70 % of the quad's width. The three others came from a random draw over the SKY130 netlist: XM1 twice as wide (quad_device_widened), XM2 twice as long (quad_device_lengthened) and XM6 twice as wide (vi_device_widened). A fifth drawn change, XRB3 twice as long, left the SKY130 feedthrough samples as they were (worst -44.836 dBm against -44.836 dBm clean), touches no row, and stays listed as ``cocmix:fault:bias_resistor_lengthened``. From the same 30-sample runs, each on a copy of the project with the patch applied and the netlist rewritten, in dBm:

.. list-table::
   :header-rows: 1

   * - fault
     - sky130A worst
     - sky130A mean
     - ihp-sg13g2 worst
     - ihp-sg13g2 mean
   * - none
     - -44.84
     - -57.15
     - -41.68
     - -51.27
   * - quad_device_narrowed
     - -27.18
     - -28.55
     - -35.55
     - -43.00
   * - quad_device_widened
     - -27.38
     - -29.43
     - -33.75
     - -39.93
   * - quad_device_lengthened
     - -23.77
     - -24.88
     - -37.49
     - -42.84
   * - vi_device_widened
     - -12.34
     - -13.20
     - -13.45
     - -15.40

On SKY130 every fault fails the locked row, whose limit is -30 dBm. On SG13G2 only vi_device_widened does. An error in one quad device reaches the differential load through the imbalance of the V-I drains and of the switches' gate-drain capacitance, and on SG13G2 that systematic part is comparable to the mismatch, so the narrowed samples spread from -62.0 to -35.5 dBm.

SG13G2 therefore has a feedthrough target of its own, -38.6 dBm for the worst of the 30 samples at tt. The clean worst sample lies 3.08 dB under it and the narrowed worst 3.05 dB over it, and -38.6 dBm is the only 0.1 dB step that keeps 3 dB on both sides. The target cannot be a sign-off row or goal. An own [[spec]] row must stand open on the schematic until the SG13G2 layout exists, and the locked list of open items admits no new sign-off row (``signoff run`` failed its lock check with one), while ``signoff run`` refuses ``fails = "goals"`` for a fault ("not a check that can catch a fault"). The target is held by an own check instead, ``make check-feedthrough`` (tests/feedthrough_target.test). It runs ``signoff sim signoff/mixer_sg13g2.toml feedthrough --corner tt --schematic --samples 30``, reads the 30 values from the values.csv that the run leaves, and fails when the worst lies over the target. The three quad faults of SG13G2 point at it with ``command = "make check-feedthrough"``. The same file tests the check's own parts: a worst sample 0.01 dB over the target fails and 0.01 dB under passes, the worst is found first or last in the list, 29 samples of 30 fail, and a garbled value, a file without its header, an empty file and a sample given twice each fail. The widened quad misses it by 4.85 dB, and the lengthened one by only 1.11 dB, so that catch is thin and a resize can lose it. The locked row is unchanged, and the target tightens a bar and eases none.

Runs that stop
--------------

ngspice goes on with the next control line after an aborted transient, and ``linearize`` then makes a full time grid with no data, so a naive deck reads the previous run's vectors. Both decks destroy every plot but the constants before each run, read the last time point of the run itself, and on a short run print ``BENCH: FAILED, the run ... stopped before the end of its window`` and no figure. Figures that must survive a run are made before the first analysis, in the constants plot.

On SG13G2 at fs_hot_low the first time step stalled at vdd ("Timestep too small" at 0.1 ps) at RF levels of -18, -14 and -9 dBm, 3 of 372 runs of a scan of 31 levels (-30 to 0 dBm in 1 dB steps) at the six corners of both kits, with lossless 1 nH supply bond wires. Tighter or looser tolerances, trap integration, itl4 = 100 and a smaller first step did not help. The supply bond wires of every testbench now carry 0.2 ohm, the skin-effect resistance of 1 mm of 25 um gold wire at 2.4 GHz, and the same scan stalled in none of the 372 runs. In ``signoff sim CONFIG twotone --schematic`` before and after, the loss moved the SKY130 IIP3 by -0.55 dB at tt and by up to -1.01 dB (sf_hot_low), the SG13G2 IIP3 by +0.01 dB at tt, and the conversion gain at tt by -0.01 dB on both kits. The third-order products at -30 dBm are 10 uV at the load, so supply ripple at the product frequencies matters. The lab's package model should be used when the block is placed.

Sign-off figures
----------------

From ``signoff run signoff/mixer_sky130.toml`` and ``signoff run signoff/mixer_sg13g2.toml`` of this change, on the schematic (build/signoff/NAME/spec/values.csv and the run logs). Limits are -3 dBm (IIP3) and -12 dBm (P1dB).

.. list-table::
   :header-rows: 1

   * - corner
     - sky130A IIP3 (dBm)
     - sky130A P1dB (dBm)
     - sky130A expansion (dB)
     - ihp-sg13g2 IIP3 (dBm)
     - ihp-sg13g2 P1dB (dBm)
   * - tt
     - 1.06
     - -5.79
     - 0.12
     - -1.54
     - -10.34
   * - ss_hot_low
     - 4.60
     - -6.12
     - 0.03
     - -1.28
     - -10.30
   * - ss_cold_low
     - -0.13
     - -5.54
     - 0.25
     - -0.65
     - -9.62
   * - ff_cold_high
     - 6.83
     - -8.58
     - 0.00
     - -1.40
     - -10.16
   * - sf_hot_low
     - 1.27
     - -3.83
     - 0.18
     - 1.31
     - -7.87
   * - fs_hot_low
     - 0.90
     - -2.12
     - 0.42
     - 0.76
     - -8.28
   * - worst, margin
     - -0.13 at ss_cold_low, 2.87 dB
     - -8.58 at ff_cold_high, 3.42 dB
     -
     - -1.54 at tt, 1.46 dB
     - -10.34 at tt, 1.66 dB

SG13G2 never expanded. The same runs gave the conversion gain and supply current below.

.. list-table::
   :header-rows: 1

   * - corner
     - sky130A gain (dB)
     - sky130A current (mA)
     - ihp-sg13g2 gain (dB)
     - ihp-sg13g2 current (mA)
   * - tt
     - 3.48
     - 9.70
     - 2.17
     - 10.49
   * - ss_hot_low
     - 1.46
     - 7.39
     - 3.13
     - 8.96
   * - ss_cold_low
     - 2.46
     - 9.34
     - -0.73
     - 11.00
   * - ff_cold_high
     - 7.22
     - 12.32
     - -0.24
     - 12.68
   * - sf_hot_low
     - -0.28
     - 9.24
     - 1.29
     - 13.33
   * - fs_hot_low
     - -1.38
     - 9.50
     - 1.40
     - 13.15

Slopes and intercepts at both levels, from the same runs:

.. list-table::
   :header-rows: 1

   * - kit, corner
     - product slopes lower, upper (dB/dB)
     - fundamental slopes
     - IIP3 lower, upper at -30 dBm
     - IIP3 at -25 dBm
     - floor margin (dB)
   * - sky130A tt
     - 2.55, 2.56
     - 1.01
     - 1.39, 1.06
     - 2.17
     - 113
   * - sky130A ss_hot_low
     - 2.66, **2.49**
     - 1.00
     - 5.64, 4.60
     - 5.87
     - 115
   * - sky130A ss_cold_low
     - 2.79, 2.84
     - 1.01
     - -0.10, -0.13
     - 0.30
     - 115
   * - sky130A ff_cold_high
     - **4.55**, 3.49
     - 1.00
     - 9.30, 6.83
     - 5.42
     - 89
   * - sky130A sf_hot_low
     - 2.56, **2.47**
     - 1.01
     - 1.83, 1.27
     - 2.61
     - 179
   * - sky130A fs_hot_low
     - 2.62, 2.61
     - 1.01
     - 1.18, 0.90
     - 1.88
     - 180
   * - ihp-sg13g2 tt
     - 2.96, 2.98
     - 0.98
     - -1.54, -1.46
     - -1.47
     - 117
   * - ihp-sg13g2 ss_hot_low
     - 2.97, 2.99
     - 0.99
     - -1.28, -1.22
     - -1.25
     - 192
   * - ihp-sg13g2 ss_cold_low
     - 2.93, 2.99
     - 0.99
     - -0.65, -0.53
     - -0.53
     - 185
   * - ihp-sg13g2 ff_cold_high
     - 2.89, 2.96
     - 0.99
     - -1.40, -1.28
     - -1.22
     - 184
   * - ihp-sg13g2 sf_hot_low
     - 3.02, 3.16
     - 0.99
     - 1.31, 1.66
     - 1.24
     - 180
   * - ihp-sg13g2 fs_hot_low
     - 3.01, 3.18
     - 0.99
     - 0.76, 1.20
     - 0.72
     - 107

The slopes in bold lie outside 2.5 to 3.5 and were printed so: the upper product at ss_hot_low (2.49) and sf_hot_low (2.47) and the lower product at ff_cold_high (4.55) on SKY130. SG13G2 follows third order at every corner. On SKY130 the products grow by 2.5 to 2.8 dB per dB near tt, and the gain expands by up to 0.42 dB before it compresses, so a term of opposite sign to the third-order one (fifth order, or the output stage) partly cancels it. The intercept then rises with level, by 1.1 dB at tt from -30 to -25 dBm, and the row's figure at the spec's level is the lower, safer one. At ff_cold_high the lower product falls 4.55 dB per dB near a cancellation, and its intercept falls from 9.30 to 5.42 dBm, still far from the worst corner.

Halved time step
----------------

``make halving`` writes the decks with ``cocmix benches SPEC -out build/halving/KIT -step_ps 2.5`` and runs the conversion, two-tone and compression testbenches at tt on the schematic with ``signoff sim``, once with the committed 5 ps decks and once with the 2.5 ps decks (build/halving/figures.txt). Every figure moved by less than 0.2 dB, so the 5 ps step stands.

.. list-table::
   :header-rows: 1

   * - kit, figure
     - 5 ps
     - 2.5 ps
     - change (dB)
   * - sky130A gain_db
     - 3.4808
     - 3.4811
     - +0.0003
   * - sky130A iip3_dbm
     - 1.0584
     - 1.0826
     - +0.024
   * - sky130A p1db_dbm
     - -5.7879
     - -5.7791
     - +0.009
   * - ihp-sg13g2 gain_db
     - 2.1681
     - 2.1708
     - +0.003
   * - ihp-sg13g2 iip3_dbm
     - -1.5371
     - -1.4864
     - +0.051
   * - ihp-sg13g2 p1db_dbm
     - -10.339
     - -10.339
     - 0.000

The single products moved by up to 0.52 dB at -25 dBm (SKY130 lower product), which moved the SKY130 lower intercept at -30 dBm by 0.05 dB. The RF-off floor fell from -202 to -280 dBm on SKY130 with the halved step, so it measures the step's error with the LO alone, not with the RF on.

Predicted against simulated
---------------------------

``cocmix sim`` runs the conversion, two-tone, compression and bandwidth testbenches side by side at tt and compares the sizer's IIP3 with iip3_dbm and its P1dB at the typical corner alone (p1db_typical_dbm, the lower of the switch pair's compression and the output clipping at tt) with p1db_dbm, within 1.5 dB each, and its IF bandwidth with bw_mhz within 15 %. From ``bin/cocmix sim`` of this change:

.. list-table::
   :header-rows: 1

   * - figure
     - sky130A predicted
     - sky130A simulated
     - ihp-sg13g2 predicted
     - ihp-sg13g2 simulated
   * - IIP3
     - 5.04 dBm
     - 1.06 dBm, miss by 3.98 dB
     - -2.62 dBm
     - -1.54 dBm
   * - P1dB at tt
     - -6.20 dBm
     - -5.79 dBm
     - -10.01 dBm
     - -10.34 dBm
   * - IF bandwidth
     - 1692 MHz
     - 1328 MHz, miss by -21.5 %
     - 1136 MHz
     - 1119 MHz

The own runs read the same figures as ``signoff sim`` at tt to the printed digits (1.058 and -5.788 dBm on SKY130, -1.537 and -10.340 dBm on SG13G2).

The SKY130 IIP3 miss stays open (``cocmix:prediction:sky130A:iip3_dbm``). It is a matter of level. The sizer fits its cubic to the V-I current at 50 and 100 mV a gate, which the source reaches at about -19 and -13 dBm. Copies of benches/sky130A/twotone.sp with the first level moved, run at tt by cocmix's own runner, gave these intercepts (the worse of the two):

.. list-table::
   :header-rows: 1

   * - level a tone
     - -40 dBm
     - -35 dBm
     - -30 dBm
     - -25 dBm
     - -20 dBm
     - -15 dBm
   * - sky130A IIP3 at tt
     - -0.04 dBm
     - 0.00 dBm
     - 1.06 dBm
     - 2.17 dBm
     - 4.55 dBm
     - 4.34 dBm

At the fit's levels the simulated intercept lies within 0.7 dB of the predicted 5.04 dBm. At the spec's level the gate swings 14 mV a side, and the third-order part of the V-I current there is 0.04 to 0.06 % of the linear part, while the current read from the tables between VGS grid points is not smooth to 0.3 % (the odd part over the gate step reads 3.468, 3.481, 3.487, 3.533, 3.524 and 3.546 mS at 25 to 150 mV in 25 mV steps). The tables cannot give the small-signal term, so the sizer keeps the fitted one. The products come from the core: the same deck read at the core IF nodes (IFCP, IFCN) gave 0.57 dBm on the lower side at -30 dBm, against 1.39 dBm at the load.

Tests
-----

tests/twotone.test and tests/compression.test run the committed SKY130 decks on behavioural stand-ins in tests/cases/, which exist in tests only. cubic_standin.spice multiplies y = x + a3 x^3 + a5 x^5 of the differential RF voltage by the LO. With a3 = -1/0.6 its intercept is 0 dBm, read within 0.2 dB, and a doubled a3 reads 3 dB lower. Its 1 dB point, -9.60 dBm from the describing function, is read within 0.2 dB, a knee 2 dB lower reads 2 dB lower, and a quintic that first rises 1.4 dB is read at its 1 dB fall (-4.0 dBm). With a square root that fails above a set input, a failure above the bracketing step leaves the figure, and one below it gives a failed line. tones_standin.spice writes the four IF tones at set amplitudes and slopes, and a floor tone with the RF off. It checks the worse of the two products in both orders, slopes just outside and inside each bound, a product 10.2 dB and 9.8 dB over the floor (figure, then void), and a missing, garbled or voided figure. The B source's ``^`` takes the magnitude of a negative base, so the stand-ins write powers as products.

tests/ifband.test runs the SKY130 ifband deck on ifband_standin.spice, which multiplies the differential RF by the differential LO over its amplitude and passes the product through one RC pole. Against the pole's hand crossing, with the two IF bond wires counted, a 1 GHz pole reads 991.7 MHz against 992.3 MHz and a 400 MHz pole within 0.5 %. A crossing placed at 2200 MHz gives a figure and one at 2250 MHz gives the 2225 MHz bound with its line, and a flat response gives the bound. A floor tone 19.8 dB under the weakest tone voids the figure and one 20.2 dB under it does not. A stand-in gain of -24.1 dB at 100 MHz voids the figure and one of -23.9 dB gives it. The tests also check the tone plan of the shipped spec, the move of the tones to whole multiples of the IF for an LO of 2.35 GHz, the refusal of a tone list whose image lands on a read bin, and the lowered level of tones that would sum to within 20 dB of the P1dB limit. The own reader of bw_mhz takes a bound only with its line and never as a crossing, and fails on a bound line without its figure, a line and figure that disagree, a garbled line or figure, and a voided run. tests/ifpath.test runs the SKY130 ifpath deck on ifpath_standin.spice, whose core IF nodes are 500 ohm parallel 200 fF behind ideal followers and whose RF gates are 300 fF. The core and load -3 dB points read their hand figures (1594.0 and 1536.1 MHz) to 0.1 MHz, a doubled capacitance halves them, the transimpedance at 100 MHz reads its hand value within 0.1 %, the LO gates are held 0.359 V apart, and gate_rise_db reads the hand divider of 50 ohm, 1 nH and the gate capacitance (0.530 dB) within 0.02 dB. tests/sim.test holds each comparison of ``cocmix sim`` just inside and just outside its tolerance in both senses, and a bound is never met.

The two decks at the six corners of both kits used 6.1 core-minutes of the sign-off runs (user time of ``signoff sim CONFIG BENCH --schematic`` of each deck, run before the supply bond wires gained their loss: twotone 0.9 and compression 1.2 on SKY130, 1.9 and 2.2 on SG13G2). The ifband deck at the six corners took 0.5 (SKY130) and 0.9 (SG13G2) core-minutes, and the feedthrough deck over its 30 samples 1.1 and 0.6 (user time of ``signoff sim``).
