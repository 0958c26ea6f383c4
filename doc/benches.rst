Linearity, bandwidth and feedthrough testbenches
================================================

The IIP3, P1dB, IF bandwidth and LO feedthrough rows of the specification are measured by ngspice testbenches that ``cocmix benches`` writes from the spec into benches/KIT/. Two more decks run the IF path with the LO frozen and serve as a second simulation of the bandwidth. The decks share the sources, bond wires, IF load and simulator options of the conversion testbench (cocmix/benches.tcl) and take the LO from the spec. The transient decks read each IF tone by correlating the differential load voltage over a whole-period window with no window function. Powers are available powers from the 100 ohm differential source and powers into the 100 ohm differential load.

``signoff run`` runs the two-tone, compression and IF bandwidth testbenches at the six locked corners and the LO feedthrough testbench at tt on 30 fixed-seed mismatch samples. ``cocmix sim`` runs the other five decks at tt. The limits of the rows are given with the results in `Sign-off figures`_.

Two-tone testbench
------------------

Two RF tones of equal available power are placed a quarter of the IF either side of the spec's RF, in series in each side of the source. With the shipped specs the tones lie at 2.375 and 2.425 GHz. Their IF tones fall at 75 and 125 MHz, and the third-order products 2f1-f2 and 2f2-f1 at 25 and 175 MHz.

A spacing of half the IF keeps the four IF tones apart and above zero, and it keeps the second-order beat (50 MHz) off the bins that are read. It also places all four tones far inside the predicted IF bandwidth (:doc:`sizing`, section Predictions and limits), so the two products see nearly the same gain. The tones lie on a 25 MHz grid, which gives a 40 ns window after 40 ns of settling, 8000 samples of 5 ps.

The deck makes three runs in one ngspice session. The first has the RF off (``rf_on = 0``) and reads the numerical floor at the two product bins. The second runs each tone at the spec's level rf_dbm (-30 dBm), and the third 5 dB above it (-25 dBm). Lower and upper name the side of the RF. Each intercept pairs a product with the fundamental beside it, IIP3 = Pin + (Pfund - Pim3)/2. The deck prints these figures:

.. list-table::
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - pin_dbm
     - dBm
     - available power of one tone at the spec's level
   * - fund_lower_dbm, fund_upper_dbm
     - dBm
     - IF tone of the lower and of the upper RF tone at the load
   * - im3_lower_dbm, im3_upper_dbm
     - dBm
     - third-order products 2f1-f2 and 2f2-f1 at the load
   * - floor_lower_dbm, floor_upper_dbm
     - dBm
     - the two product bins with the RF off
   * - iip3_lower_dbm, iip3_upper_dbm
     - dBm
     - intercept of each product with the fundamental beside it
   * - floor_margin_db
     - dB
     - the lesser of the two products over its floor bin
   * - pin_dbm_plus5, fund_lower_dbm_plus5, fund_upper_dbm_plus5, im3_lower_dbm_plus5, im3_upper_dbm_plus5, iip3_lower_dbm_plus5, iip3_upper_dbm_plus5, floor_margin_plus5_db
     - dBm, dB
     - the same figures 5 dB above the spec's level
   * - fund_lower_slope, fund_upper_slope, im3_lower_slope, im3_upper_slope
     - dB/dB
     - growth of each tone from the spec's level to 5 dB above it
   * - iip3_dbm
     - dBm
     - the lower of iip3_lower_dbm and iip3_upper_dbm, the figure of the row
   * - iip3_plus5_dbm
     - dBm
     - the lower of the two intercepts 5 dB above the spec's level

The row is read at the spec's level because the receiver sizes its gain at that level, 21 dB (SKY130) and 20 dB (SG13G2) under the worst P1dB, where third order should dominate. A fundamental slope outside 0.9 to 1.1 or a product slope outside 2.5 to 3.5 is printed on a separate line, for example ``twotone: slope of the upper product is 2.49262 dB/dB, outside 2.5 to 3.5``. The figure is kept in that case.

When floor_margin_db lies under 10 dB, the deck prints ``twotone: iip3_dbm void, ...`` in place of iip3_dbm, so the row has no figure and fails. The RF-off run shows whether the LO alone puts anything into the product bins. It does not measure the error that the time step adds with the RF on, which is read from the halved-step runs (`Halved time step`_).

Compression testbench
---------------------

The deck drives the single RF tone of the conversion testbench and reads the IF fundamental at the load. All levels run in one ngspice session, and the level is moved with ``alterparam rf_dbm`` and ``reset``. The first run, at the spec's RF level (-30 dBm), gives the small-signal gain gain_ref_db. The level then rises in 3 dB steps and stops at the first level whose gain lies 1 dB or more under gain_ref_db. That bracket is bisected until it is 0.1 dB wide, and p1db_dbm is interpolated in dB between its ends.

A gain above gain_ref_db counts as uncompressed, so expansion is never taken for the 1 dB point. No level above the bracketing step is run, so a run that would stop converging higher up cannot void a bracketed figure. The steps go up to the P1dB limit plus 18 dB (+6 dBm). A crossing that is not bracketed there prints ``compression: FAILED, the gain never fell 1 dB under the small-signal gain up to 6 dBm, so there is no p1db_dbm`` and no figure. The top was the limit plus 12 dB until the budget of b8b6b94, whose SKY130 netlist compresses above 0 dBm at fs_hot_low. Each run is 20 ns with a 10 ns window, and a measurement takes 13 to 16 runs.

.. list-table::
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``compression: ... dBm in, ... dB from the small-signal gain``
     - dBm, dB
     - one line for each level after the first
   * - p1db_dbm
     - dBm
     - input 1 dB compression point, the figure of the row
   * - gain_ref_db
     - dB
     - gain at the spec's RF level
   * - expansion_db
     - dB
     - largest rise of the gain above gain_ref_db
   * - lo_level, hi_level
     - dBm
     - ends of the final bracket
   * - runs
     - none
     - number of transient runs

IF bandwidth testbench
----------------------

The deck drives 24 RF tones at once, in series in each side of the source, with Schroeder phases to keep the crest factor low. The tones are placed by their IF. The spec's IF (100 MHz) is the reference, and the others lie a quarter of the IF above each multiple of it, from 25 MHz up to the last one under the LO (2225 MHz). The RF therefore runs from 2.325 to 4.525 GHz. The window is 40 ns after 40 ns of settling.

Each RF tone also mixes with the other harmonics of the LO. On this grid the product of a tone with twice the LO, at the LO minus its IF, falls 75 MHz past a multiple of 100 MHz (or at 2200 MHz for the reference), which is not a bin that is read. ``cocmix benches`` checks the products with the LO harmonics 0, 2, 3, 4 and 5 against the bins read and refuses a spec where one lands. An IF of 200 MHz is refused, for example, because the image of the 50 MHz tone falls on the 2250 MHz tone.

Each tone is 20 dB under the spec's RF level (-50 dBm), so the 24 tones carry -36.2 dBm in all, 24 dB under the P1dB limit. bw_mhz is the first IF above 100 MHz whose gain lies 3 dB or more under gain_ref_db, interpolated in dB from the tone below it. The empty bins at 50 and 2250 MHz give floor_dbm.

.. list-table::
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - ``ifband: 1325 MHz IF, gain 0.488731 dB``
     - MHz, dB
     - one line for each of the 24 tones
   * - gain_ref_db
     - dB
     - gain at the spec's IF (100 MHz)
   * - floor_dbm
     - dBm
     - the higher of the two empty bins
   * - floor_margin_db
     - dB
     - the weakest tone over floor_dbm
   * - bw_mhz
     - MHz
     - -3 dB frequency of the IF response, the figure of the row

When no tone falls 3 dB, the deck prints ``ifband: bw_mhz is a lower bound, the gain stays within 3 dB of its 100 MHz value up to 2225 MHz`` and then bw_mhz = 2225. The row's minimum is then met by a bound, which is sound for a minimum. The comparisons of ``cocmix sim`` read the bound line and do not take that figure for a crossing.

Two conditions void the figure. A tone within 20 dB of floor_dbm is one. A gain_ref_db more than 20 dB under the spec's conversion gain minimum (-24 dB with the shipped specs) is the other, because a core that is off reads as a flat response and would otherwise pass as a lower bound. The deck then prints a line such as ``ifband: bw_mhz void, the gain at 100 MHz is -85.2 dB, more than 20 dB under the conversion gain limit of -4 dB``. ``cocmix benches`` refuses a spec without ``limits conversion_gain min``.

The figure contains the RF input network. Each RF tone reaches the V-I gates through 50 ohm, the ideal DC block and a 1 nH bond wire, against the gate capacitance of M5 and M6 and the bias resistors. That network is a series resonance well above the band, so the gate voltage rises with the RF frequency. The IF path testbench measures the rise (`IF path testbench`_), and its effect on bw_mhz is given in `Second simulation of the bandwidth`_.

Frozen-LO bandwidth testbench
-----------------------------

benches/KIT/ifband_frozen.sp drives the 24 tones of the IF bandwidth testbench at their IF frequencies into the RF port, with the LO frozen as in the IF path testbench. The quad therefore stays in one state and does not switch. The deck reads the tones as the IF bandwidth testbench does, with the same floor, bound and void rules, and its lines start with ``ifband_frozen:``.

.. list-table::
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - gate_difference
     - V
     - DC difference between LOP and LON after the freeze
   * - ``ifband_frozen: 1325 MHz IF, gain ... dB``
     - MHz, dB
     - one line for each of the 24 tones
   * - gain_ref_db, floor_dbm, floor_margin_db
     - dB, dBm, dB
     - as in the IF bandwidth testbench
   * - frozen_bw_mhz
     - MHz
     - -3 dB frequency of the tones through the frozen quad

IF path testbench
-----------------

benches/KIT/ifpath.sp runs the IF path alone in .ac. The LO port is held at a DC difference of 0.359 V, the gate amplitude of -1.9 dBm of LO into a matched 100 ohm termination, so one switch of each pair conducts. The difference is set by a DC current from LON to LOP, which the deck scales from a first operating point. A differential test current of 1 A is fed into the core's IF nodes (``xdut.ifcp``, ``xdut.ifcn``), and the response is read from the spec's IF up at 100 points a decade.

A second .ac run turns the test current off and a source at the RF port on. It measures the RF input network from the RF source to the V-I gates, from the spec's RF up to the RF whose IF is path_bw_mhz.

.. list-table::
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - gate_difference
     - V
     - DC difference between LOP and LON after the freeze
   * - transimpedance_ohm
     - ohm
     - differential load voltage over the test current at 100 MHz
   * - core_bw_mhz
     - MHz
     - -3 dB frequency at the core's IF nodes, relative to 100 MHz
   * - path_bw_mhz
     - MHz
     - -3 dB frequency at the load, relative to 100 MHz
   * - gate_rise_db
     - dB
     - rise of the differential gate voltage from the spec's RF to the RF whose IF is path_bw_mhz

LO feedthrough testbench
------------------------

The RF port is terminated in 50 ohm a side behind its DC blocks and bond wires and carries no signal. The LO is driven as in the conversion testbench. The deck reads the differential load voltage over a 10 ns window after 10 ns.

.. list-table::
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - lo_if_dbm
     - dBm
     - power in the LO bin (2.3 GHz) at the load, the figure of the row
   * - lo2_if_dbm
     - dBm
     - power at twice the LO
   * - floor_dbm
     - dBm
     - the empty bin one window resolution above the LO (2.4 GHz)

The bench entry's ``as_printed`` lists lo_if_dbm, since the row is a negative maximum. Without mismatch both halves of the schematic are identical, so the LO cancels at the differential load and the deck reads the numerical floor. The mismatch samples are therefore the measurement. The row's ``samples = 30`` makes ``signoff run`` run the deck at tt on 30 fixed-seed mismatch samples, and the row is judged on the worst of them. A figure on the floor would be an upper bound on the true feedthrough, which is safe for a maximum.

Sign-off figures
----------------

The rows are judged on the schematic, because gilbert_mixer has no layout yet. The sign-off runs write their figures to build/signoff/NAME/spec/values.csv and the run logs, and the feedthrough runs to build/signoff/mixer_KIT.sim.feedthrough/spec/values.csv. The worst figure of each row, with its corner and margin, is given in the README, section Results. The tables below give the figures at each corner and sample.

Two-tone and compression figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the ``signoff run`` of both configurations at e2a3925, on the schematic. SG13G2 never expanded, so its expansion is not listed.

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

The same runs gave the slopes and both intercepts at both levels. The row's figure is the lower of the two intercepts at -30 dBm.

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

The slopes in bold lie outside 2.5 to 3.5 and were printed on separate lines. SG13G2 follows third order at all six corners. On SKY130 the products grow by 2.5 to 2.8 dB per dB near tt, and the gain expands before it compresses (expansion column above). A term of opposite sign to the third-order one (fifth order, or the output stage) therefore partly cancels it. The intercept then rises with level, by 1.1 dB at tt from -30 to -25 dBm, and the row's figure at the spec's level is the lower, safer one.

At ff_cold_high the lower SKY130 product lies near a cancellation, so its slope is steep and its intercept falls between the two levels. It stays far from the worst corner.

The RF-off floor of the two-tone testbench lies at -190 to -282 dBm (e2a3925). The products lie over it by the floor margin of the table above, so the LO alone puts nothing into the product bins.

Conversion gain and supply current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same runs gave these conversion testbench figures, with RF at -30 dBm.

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

IF bandwidth figures
~~~~~~~~~~~~~~~~~~~~

From the ``signoff run`` of both configurations at e9e693d, on the schematic, with gain_ref_db from the same runs. All corners found a crossing.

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

At tt gain_ref_db agrees with the conversion testbench's gain_db at -30 dBm (`Conversion gain and supply current`_), so the 24 tones at -50 dBm leave the core linear. In the IF bandwidth testbench at tt (e9e693d) the floor lay 77 dB (SKY130) and 80 dB (SG13G2) under the weakest tone.

LO feedthrough figures
~~~~~~~~~~~~~~~~~~~~~~

Without mismatch, the feedthrough testbench at tt (e9e693d) gave -278 dBm on SKY130 and -281 dBm on SG13G2, with floor_dbm at -275 and -282 dBm. Both lie on the numerical floor. The 30-sample runs of the summary table gave these statistics of the dBm figures:

.. list-table::
   :header-rows: 1

   * - kit
     - mean (dBm)
     - sigma (dB)
     - samples, sorted from the worst (dBm)
   * - sky130A
     - -57.15
     - 8.95
     - -44.8, -47.1, -47.8, -49.8, -50.2, -50.8, -50.8, -51.5, -52.8, -53.0, -53.4, -53.9, -54.0, -54.2, -54.5, -54.6, -55.5, -56.0, -57.6, -57.8, -58.2, -59.2, -61.1, -61.4, -63.0, -63.0, -66.0, -66.7, -76.2, -89.2
   * - ihp-sg13g2
     - -51.27
     - 9.27
     - -41.7, -41.7, -41.8, -42.3, -43.5, -43.9, -45.2, -45.6, -45.7, -46.0, -46.3, -47.4, -48.5, -49.5, -49.7, -49.8, -50.4, -51.3, -51.5, -52.8, -54.1, -54.4, -54.4, -54.6, -55.3, -56.1, -56.4, -57.5, -78.9, -81.8

Predicted against simulated
---------------------------

``cocmix sim`` runs the conversion, two-tone, compression, IF bandwidth, frozen-LO bandwidth and IF path testbenches side by side at tt and compares their figures with the sizer's predictions (:doc:`sizing`, section Predictions and limits) and with each other. The P1dB compared is the one predicted for the typical corner alone (p1db_typical_dbm), the lower of the switch pair's compression and the output clipping at tt. A comparison prints ``agrees`` or ``DISAGREES``, and a bandwidth printed as a lower bound never agrees. A disagreement fails the run unless signoff/pending lists it for the spec it was measured on, under ``cocmix:prediction:KIT:FIGURE`` or, for a comparison with path_bw_mhz, ``cocmix:agreement:KIT:FIGURE``. A listed key whose comparison agrees fails the run as well. The same run judges the figures against the spec's own limit rows, which is described in the README, section Sizing and netlists.

.. list-table::
   :header-rows: 1

   * - simulated figure
     - compared with
     - tolerance
   * - gain_db
     - predicted gain_db
     - 1.5 dB
   * - supply_ma
     - predicted supply_ma
     - 15 %
   * - iip3_dbm
     - predicted iip3_dbm
     - 1.5 dB
   * - p1db_dbm
     - p1db_typical_dbm
     - 1.5 dB
   * - bw_mhz
     - predicted if_bandwidth
     - 15 %
   * - bw_mhz
     - path_bw_mhz
     - 15 %
   * - frozen_bw_mhz
     - path_bw_mhz
     - 5 %

The figures of every comparison for the shipped specs are given once, in :doc:`sizing`, section Predicted against simulated, and the agreements in `Second simulation of the bandwidth`_.

In the run at e2a3925 the testbenches of ``cocmix sim`` read the same iip3_dbm and p1db_dbm as ``signoff sim`` at tt, to the third decimal.

Second simulation of the bandwidth
----------------------------------

``cocmix sim`` runs the IF path testbench and the frozen-LO bandwidth testbench at tt beside the IF bandwidth testbench. bw_mhz of that run is given in `Predicted against simulated`_. From ``bin/cocmix sim SPEC`` at e9e693d:

.. list-table::
   :header-rows: 1

   * - figure
     - sky130A
     - ihp-sg13g2
   * - frozen_bw_mhz, the tones through the frozen quad
     - 1155 MHz
     - 1062 MHz
   * - path_bw_mhz, .ac of the IF path
     - 1140 MHz
     - 1060 MHz
   * - core_bw_mhz, .ac at the core's IF nodes
     - 1153 MHz
     - 1070 MHz

.. list-table::
   :header-rows: 1

   * - agreement
     - sky130A
     - ihp-sg13g2
   * - bw_mhz against path_bw_mhz
     - +16.5 %, miss (``cocmix:agreement:sky130A:bw_mhz``)
     - +5.5 %
   * - frozen_bw_mhz against path_bw_mhz
     - within 1.3 %
     - within 0.2 %

The reading of the tones agrees with .ac, so the difference comes with the switching of the quad and with the RF input network. With the LO running, the SKY130 response follows a single pole at about its bw_mhz from 625 MHz up, against path_bw_mhz with the LO frozen. The IF node sees the drains of an on and an off switch in both cases, so the capacitances of the two states alone do not explain it.

One candidate is the crossover in each LO half period. All four switches then conduct, and the quad's common sources join IFCP to IFCN, which loads the IF nodes for part of the period. An .ac of the IF node with the LO port at rest, so that both switches of each pair carry half the current, gave a node resistance of 340 ohm against 370 ohm with the LO frozen on SKY130, at nearly the same capacitance (:doc:`records/if_node_capacitance`). The switches' output conductance therefore rises near the crossover, and as single poles the two states give 893 and 1002 MHz, against 1009 MHz in the transient.

The second .ac run of the IF path testbench at tt (e9e693d) gave gate_rise_db of +0.25 dB on SKY130 (2.4 to 3.44 GHz) and +0.08 dB on SG13G2 (2.4 to 3.36 GHz). The rise lifts the high tones. The SKY130 gain falls 0.32 dB per 100 MHz near its crossing, so the rise moves that figure up by roughly 80 MHz. The package and board of the lab change this network, and the bandwidth should be measured again with their model.

Faults of the feedthrough row
-----------------------------

Four faults change one device of the core in the netlist writer (cocmix/netlist.tcl). Each is a patch in tests/faults/ whose first lines say that it is a deliberate test bug. The last three of the table came from a random draw over the SKY130 netlist.

.. list-table::
   :header-rows: 1

   * - fault
     - change
   * - quad_device_narrowed
     - XM1 at 70 % of the quad's width
   * - quad_device_widened
     - XM1 twice as wide
   * - quad_device_lengthened
     - XM2 twice as long
   * - vi_device_widened
     - XM6 twice as wide

A fifth drawn change, XRB3 twice as long, left the SKY130 feedthrough samples as they were, the worst to 0.001 dB. It touches no row and stays listed as ``cocmix:fault:bias_resistor_lengthened``.

The faults were run with the 30-sample command of `Sign-off figures`_ at e9e693d, each on a copy of the project with the patch applied and the netlist rewritten. The clean figures are those of `LO feedthrough figures`_.

.. list-table::
   :header-rows: 1

   * - fault
     - sky130A worst (dBm)
     - sky130A mean (dBm)
     - ihp-sg13g2 worst (dBm)
     - ihp-sg13g2 mean (dBm)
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

On SKY130 every fault fails the locked row. On SG13G2 only vi_device_widened does. An error in one quad device reaches the differential load through the imbalance of the V-I drains and of the switches' gate-drain capacitance. On SG13G2 that systematic part is comparable to the mismatch, so the narrowed samples spread from -62.0 dBm up to the worst in the table.

SG13G2 feedthrough target
~~~~~~~~~~~~~~~~~~~~~~~~~

SG13G2 therefore has a separate feedthrough target, -38.6 dBm for the worst of the 30 samples at tt, held as ``targets`` in kits/ihp-sg13g2/kit.tcl. The clean worst sample lies 3.08 dB under it and the narrowed worst 3.05 dB over it. No other 0.1 dB step keeps 3 dB on both sides. The widened quad misses the target by 4.85 dB and the lengthened one by only 1.11 dB, so that catch is thin and a resize can lose it.

The target cannot be a sign-off row or goal. A new [[spec]] row would have to stand open on the schematic until the SG13G2 layout exists, and the locked list of open items admits no new sign-off row (``signoff run`` failed its lock check with one). ``signoff run`` also refuses ``fails = "goals"`` for a fault ("not a check that can catch a fault").

The target is held by the project check ``make check-feedthrough`` (tests/feedthrough_target.test) instead. It runs ``signoff sim signoff/mixer_sg13g2.toml feedthrough --corner tt --schematic --samples 30``, reads the 30 values from the values.csv that the run leaves, and fails when the worst lies over the target. The three quad faults of SG13G2 point at it with ``command = "make check-feedthrough"``. The locked row is unchanged, and the target tightens a bar and eases none.

Runs that stop
--------------

ngspice goes on with the next control line after an aborted transient, and ``linearize`` then makes a full time grid with no data, so a naive deck reads the previous run's vectors. The transient decks therefore destroy all plots but the constants before each run and read the last time point of the run itself. On a short run they print ``BENCH: FAILED, the run ... stopped before the end of its window`` and no figure. Figures that must survive a run are made before the first analysis, in the constants plot.

On SG13G2 at fs_hot_low the first time step stalled at vdd ("Timestep too small" at 0.1 ps) at RF levels of -18, -14 and -9 dBm. That was 3 of 372 runs of a scan of 31 levels (-30 to 0 dBm in 1 dB steps) at the six corners of both kits, with lossless 1 nH supply bond wires (e2a3925). Tighter or looser tolerances, trap integration, itl4 = 100 and a smaller first step did not help.

The supply bond wires of every testbench now carry 0.2 ohm, the skin-effect resistance of 1 mm of 25 um gold wire at 2.4 GHz. With it the same scan stalled in none of the 372 runs. The third-order products at -30 dBm are 10 uV at the load, so supply ripple at the product frequencies matters, and the package model should be used when the block is placed. The loss moved these figures, in ``signoff sim CONFIG twotone --schematic`` before and after (e2a3925):

.. list-table::
   :header-rows: 1

   * - kit, figure
     - move
   * - sky130A IIP3 at tt
     - -0.55 dB
   * - sky130A IIP3, largest move
     - -1.01 dB (sf_hot_low)
   * - ihp-sg13g2 IIP3 at tt
     - +0.01 dB
   * - conversion gain at tt, both kits
     - -0.01 dB

Halved time step
----------------

``make halving`` writes the decks with ``cocmix benches SPEC -out build/halving/KIT -step_ps 2.5``. It runs the conversion, two-tone and compression testbenches at tt on the schematic with ``signoff sim``, once with the committed 5 ps decks and once with the 2.5 ps decks, into build/halving/figures.txt. From ``make halving`` at e2a3925:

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

Every figure moved by less than 0.2 dB, so the 5 ps step stands. The single products moved by up to 0.52 dB at -25 dBm (SKY130 lower product), which moved the SKY130 lower intercept at -30 dBm by 0.05 dB. With the halved step the RF-off floor fell from -202 to -280 dBm on SKY130. The floor therefore measures the error of the step with the LO alone, not with the RF on.

Tests
-----

The unit tests run the committed SKY130 decks on behavioural stand-ins in tests/cases/, which exist in tests only. The B source's ``^`` takes the magnitude of a negative base, so the stand-ins write powers as products.

.. list-table::
   :header-rows: 1

   * - test
     - stand-in
     - cases
   * - tests/twotone.test, tests/compression.test
     - cubic_standin.spice, y = x + a3 x^3 + a5 x^5 of the differential RF voltage multiplied by the LO
     - With a3 = -1/0.6 the intercept is 0 dBm, read within 0.2 dB, and a doubled a3 reads 3 dB lower. The 1 dB point, -9.60 dBm from the describing function, is read within 0.2 dB. A knee 2 dB lower reads 2 dB lower, and a quintic that first rises 1.4 dB is read at its 1 dB fall (-4.0 dBm). With a square root that fails above a set input, a failure above the bracketing step leaves the figure, and one below it gives a failed line.
   * - tests/twotone.test
     - tones_standin.spice, the four IF tones at set amplitudes and slopes, and a floor tone with the RF off
     - The worse of the two products in both orders, slopes just outside and inside each bound, a product 10.2 dB and 9.8 dB over the floor (figure, then void), and a missing, garbled or voided figure.
   * - tests/ifband.test
     - ifband_standin.spice, the differential RF multiplied by the differential LO over its amplitude, through one RC pole
     - Against the pole's hand crossing, with the two IF bond wires counted, a 1 GHz pole reads 991.7 MHz against 992.3 MHz and a 400 MHz pole reads within 0.5 %. A crossing placed at 2200 MHz gives a figure, one at 2250 MHz gives the 2225 MHz bound with its line, and a flat response gives the bound. A floor tone 19.8 dB under the weakest tone voids the figure and one 20.2 dB under it does not. A stand-in gain of -24.1 dB at 100 MHz voids the figure and one of -23.9 dB gives it.
   * - tests/ifpath.test
     - ifpath_standin.spice, core IF nodes of 500 ohm parallel 200 fF behind ideal followers, RF gates of 300 fF
     - The core and load -3 dB points read their hand figures (1594.0 and 1536.1 MHz) to 0.1 MHz, and a doubled capacitance halves them. The transimpedance at 100 MHz reads its hand value within 0.1 %, and the LO gates are held 0.359 V apart. gate_rise_db reads the hand divider of 50 ohm, 1 nH and the gate capacitance (0.530 dB) within 0.02 dB.
   * - tests/feedthrough.test
     - set tones at the LO, one bin above and below it, and twice the LO
     - A 1 mV LO tone reads its hand power at the load within 0.05 dB (-53.36 dBm, with the two bond wires counted). A larger or smaller tone in either neighbouring bin leaves the LO figure alone, and a missing or garbled figure fails.

tests/ifband.test also checks the tone plan of the shipped spec and the move of the tones to whole multiples of the IF for an LO of 2.35 GHz. It checks the refusal of a tone list whose image lands on a read bin, and the lowered level of tones that would sum to within 20 dB of the P1dB limit. The reader of bw_mhz in cocmix takes a bound only with its line and never as a crossing. It fails on a bound line without its figure, a line and figure that disagree, a garbled line or figure, and a voided run.

tests/sim.test holds each comparison of ``cocmix sim`` just inside and just outside its tolerance in both senses, and a bound is never met.

tests/feedthrough_target.test tests the parts of the feedthrough target check. A worst sample 0.01 dB over the target fails and one 0.01 dB under it passes, and the worst is found first or last in the list. 29 samples of 30 fail, and so do a garbled value, a file without its header, an empty file and a sample given twice.

Run times
---------

User time of ``signoff sim CONFIG BENCH --schematic`` for each deck at the six corners of both kits, or over the 30 samples for the feedthrough testbench:

.. list-table::
   :header-rows: 1

   * - deck
     - sky130A (core-minutes)
     - ihp-sg13g2 (core-minutes)
     - run
   * - twotone.sp
     - 0.9
     - 1.9
     - e2a3925, before the supply bond wires gained their loss
   * - compression.sp
     - 1.2
     - 2.2
     - e2a3925, before the supply bond wires gained their loss
   * - ifband.sp
     - 0.5
     - 0.9
     - 0dee170
   * - feedthrough.sp
     - 1.1
     - 0.6
     - 0dee170

The two-tone and compression testbenches together used 6.1 core-minutes of the sign-off runs.
