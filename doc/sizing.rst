Sizing
======

``bin/cocmix size SPEC`` sizes gilbert_mixer from the specification, the kit's budget (the ``budget`` dict of kits/KIT/kit.tcl) and the device and resistor tables. It writes build/KIT/sizes.tcl for a shipped spec and build/KIT/NAME-KEY/sizes.tcl for a trial spec (KEY is the first 12 digits of the sha256 of the spec's path in the project), which holds the instance sizes, every intermediate figure of the design and a record of the spec it was made from, and it prints each predicted figure beside the spec's limit. ``bin/cocmix netlist SPEC`` fills the topology of cocmix/netlist.tcl with those sizes and writes design/KIT/gilbert_mixer.spice. ``bin/cocmix sim SPEC`` writes the netlist and the testbenches of the spec into build/sim/KIT/PATH-DIGEST/ and runs them with the region check. The same Tcl code sizes both kits.

The record holds the spec's path, as it stands in the project, and the sha256 of the checked spec dict as ``cocmix spec`` prints it. ``cocmix netlist``, ``cocmix sim`` and the layout script refuse sizes whose digest is not that of the spec they are given, and the message names both specs. The sizes of a kit therefore always belong to the last spec sized, and ``make`` remakes them from the shipped spec when they came from another one.

Corners
-------

The design is sized at the typical point, tt at the spec's nominal supply and at 27 C, or at the end of the spec's temperature range nearest to 27 C when the range leaves 27 C out. Headroom is judged at the low supply (nominal times one minus the tolerance) with the ss models at both ends of the temperature range, and the lower IF output of the two counts. ``cocmix sim`` and the region check run at the typical point. A table that these corners need and that is missing is built first (:doc:`tables`, section Device tables).

.. list-table::
   :header-rows: 1

   * - spec
     - typical point
     - headroom corners
   * - specs/sky130A.tcl
     - tt, 27 C, 1.8 V
     - ss, -40 C and 125 C, 1.62 V
   * - specs/ihp-sg13g2.tcl
     - tt, 27 C, 1.2 V
     - ss, -40 C and 125 C, 1.08 V

On both shipped kits the cold end gives the lower output. A spec of -55 to 150 C on SKY130 moves it to ss at -55 C, where the outputs sit 8.6 mV lower and the P1dB prediction falls from -7.33 to -8.30 dBm (tests/size.test).

Method
------

Every device figure is read from the tables. Nothing uses square-law constants. Each step below is one procedure of cocmix/size.tcl, and every search is the one bisection of ``::cocmix::size::bisect``.

1. ``follower``: the follower width is the narrowest that gives the budget's follower gain into 50 ohm, gm RL / (1 + (gm + gmb) RL), with RL the 50 ohm in parallel with the follower's and the sink's output conductance. gmb is the difference quotient of the drain current across VSB in the table.
2. ``vi_bias``: the V-I pair is biased at the budget's overdrive.
3. ``switch_quad``: the quiescent VDS of the V-I pair is placed at VDSAT minus the triode margin minus the predicted LO lift, and the quad width puts each switch at the budget's VGS - VT with half the V-I current. At 64 phases of the terminated LO, the common source is solved so that the two switch currents add up to the current of the triode V-I device at that VDS. The LO-period mean and peak of the common source give the lift, and the mean of the current gives the LO-applied core current. Width and lift are iterated six times. Under the lowest tabled VDS the triode current of the V-I device is taken as linear in VDS, so the bisection of the common source can probe a quiescent VDS under the table.
4. ``transconductance``: the conversion of the core is a small-signal gain that varies over the LO period. At each of the 64 phases of step 3 the quad and the V-I device sit at the large-signal point found there, and the tables give the V-I device's gm and gds at that common source and each switch's gm + gmb (y) and gds. With the drains held still, an RF current gm vg of the V-I device divides between the switches and the device's own gds and the capacitance C of the common source, and the switch currents differ by gm vg (y1 + gds1 - y2 - gds2) / abs(y1 + gds1 + y2 + gds2 + gds + jwC). The IF current per differential gate volt is half the LO fundamental of that difference. A switch held below the tabled VGS keeps the gm/ID, gmb/gm and gds/ID of the lowest tabled VGS. The same phases give the quad's output conductance, the current that an IF voltage on the drains drives back through the two switches of one output with their common sources free, averaged over the period. The derivation and the runs that the model was held against are given in the record Switching model of the quad. The effective switching factor printed in the sizes is that conversion over (2/pi) times the period's mean of the current reaching the quad, and ``steered_fraction`` is the fraction of the period in which one switch takes at least 90 % of it. C is the budget's drain_cap_per_um times the widths on the common source. The gate divider at the RF frequency is taken from the 50 ohm source, the 1 nH bond wire, the V-I gate capacitance (from ft) and the 10 kohm bias resistor. For the gain of the drawn core (section Wiring of the drawn core), the divider and the share of the current that reaches the switch at the LO-period mean, (gm + gmb of the switch) / abs(gm + gmb + gds of the V-I device + jwC), are also taken with the kit's wiring_resistance line, a resistance in series with the switch's source and one in series with the V-I gate capacitance, and the ratios to the bare ones lower the gain.
5. ``load_resistor``: the core gain is the conversion times RD in parallel with the inverse of the quad's output conductance, and RD follows from the budget's core gain. RD sets the IF DC and with it the switches' VDS, so the conversion is taken again at the new IF DC and RD is found three times.
6. ``if_drop_ceiling``: the IF drop, RD times the LO-applied core current, is held to what the spec's low supply leaves. Where the outputs at a headroom corner would clip under the spec's P1dB limit (the second input of step 10), RD is cut by a factor, found by bisection, until the outputs clip at the limit, and the core gain falls with it. The cut raises the IF DC and the conversion, so the cut is found three times, each at the conversion of the previous one. An IF DC so low that the follower's source leaves the tables counts as clipped. A lower supply or a weaker LO therefore costs gain instead of a refusal, and ``cocmix size`` prints the core gain it kept. The shipped specs clear the limit at the budget's core gain and are not cut. When no RD keeps the outputs over the sink VDSAT, the sizer stops on the if_drop line. The budget's if_drop value stays the estimate at which the follower and the quad are sized, before RD is known.
7. ``bias``: the sinks and the sink mirror share the VGS that gives the budget's sink VDSAT. The mirror is sized for twice the reference current at VDS = VGS, where the diode sits, and the sinks for the budget's follower current at the follower output at tt, so that their channel-length modulation is counted once. The replicas follow from the V-I and switch current densities. RREF is VGS(MR1)/IREF.
8. ``poles``: the IF node holds the drains of two switches, the IF ends of the load segments, the follower's gate and the kit's wiring_cap line, which stands for the layout's wiring. Each device capacitance is read from the tables at the device's quiescent bias (:doc:`tables`). The switches count with their drain capacitance cdd. The follower counts as Cgg minus the follower gain times Cgs, that is Cgd and Cgb in full and Cgs times (1 - gain). The loads count with their end capacitance to the substrate. The node's resistance is RD beside the output conductance of the two switches, whose sources stay still for a differential IF. The output node holds the follower's css and the sink's cdd behind 1/(gm + gmb) in parallel with 50 ohm, and the bandwidth is the exact -3 dB point of the two poles. The parts are kept in the design dict (if_cap_quad, if_cap_load, if_cap_follower, if_cap_wiring, their sum if_cap, if_resistance, output_cap, output_resistance). The step runs after ``bias``, which sizes the sinks.
9. ``headroom``: the follower's source voltage is solved with its own VSB at both headroom corners, and the IF swing at the spec's P1dB limit is taken off the lower one to give the sink margin at the trough. An output under the sink VDSAT stops the sizer.
10. ``linearity``: IIP3 comes from the IF current of one switch pair over the LO period, with smooth fits of the tables in place of their interpolation. P1dB is the lower of two inputs. The first is where the large-signal IF fundamental of the switch pair falls 1 dB under its linear part, with the LO and RF phases taken as independent (8 of each) and the linear part fitted at gate amplitudes of 50 and 100 mV. The second is where the IF swing reaches the sink VDSAT at the lower headroom corner.
11. ``typical_figures``: the conversion gain is 20 log10(2 x follower gain x core gain x divider), and the gain of the drawn core is lower by the ratios of the wired share and divider to the bare ones, and the supply current adds both LO-applied core currents, both sink currents (the mirror's current scaled by the width ratio and by the current density at the follower output against that at the mirror's VDS) and the bias branches.

Third-order term
~~~~~~~~~~~~~~~~

In both kits the third order of the mixer is set by the triode V-I device together with the switch pair that holds its drain. Measured in the two-tone testbench at tt, the V-I pair with its drains held by ideal sources is 5 dB (SG13G2) and 8 dB (SKY130) more linear than in the mixer, the follower and the loads add less than 0.3 dB, and the switch pair frozen at each LO phase reproduces the running mixer's intercept within 0.6 dB (:doc:`records/iip3_model`). The drain moves with the RF current through the switch's input resistance and with the LO, and gm of a triode device follows VDS. The model is therefore quasi-static in the LO:

* At LO phase phi the switch gates sit at VB_LO plus and minus the terminated LO amplitude times sin(phi). The common source VS is solved from I1 + I2 = I_VI(VB_RF + x, VS) for an RF gate offset x, and the IF current of the pair is I1 - I2.
* Its odd part is fitted by least squares to c1(phi) x + c3(phi) x^3 over x from a quarter of the span to the span. The span is the two-tone peak at the gate at the spec's RF level (twice the tone amplitude), or 20 mV where that is smaller.
* The IF fundamental takes the LO fundamental of each coefficient, C_k = (2/N) sum c_k(phi_j) sin(phi_j) over N = 16 phases of half the LO period (the other half swaps the switches).
* With two tones of amplitude A at the gate, the IF fundamental is C1 A and the third-order product (3/4) C3 A^3, so the intercept is A_IP3 = sqrt(4/3 abs(C1/C3)). IIP3 is the available power of a 100 ohm source of EMF 2 A_IP3 / divider.

Both devices are smooth stand-ins fitted to the table points, because the tables are linear in VGS between 50 mV steps and have no third derivative of their own. The V-I current density is vds P(VGS, VDS), with P of degree 5 in VGS and 3 in VDS, fitted to the tabled current, gm and gds at every tabled VDS up to the first one at or above VDSAT + 50 mV. Each point is weighted by exp(-(dVGS / 0.1 V)^2) about VB_RF, so the fit moves smoothly with the bias. The switch's log current is a quartic in VGS fitted to the tabled log current and gm/ID over the LO swing plus 0.12 V about the switch's mid-LO VGS, on each tabled VSB and VDS that the common source reaches, and is blended linearly between them as the tables are. A missing or garbled current, gm/ID or gds/ID among the points stops the sizer.

The fit replaces an odd cubic through the V-I current at 50 and 100 mV a gate with the LO held at its mid point. The mid point weights the drain-moving term too little (the frozen runs give c3/c1 of the mid point at about half the LO-period value on SG13G2), and the two gate steps read the table's segments, so the old figure moved by 1.23 dB on SKY130 when the typical point moved from 27 to 30.5 C. The fitted term moves by 0.03 dB (SKY130) and 0.01 dB (SG13G2) over the same step, and tests/size.test holds every predicted figure of both kits to 0.5 dB over it (tests/cases/spec_warm_range.tcl, tests/cases/spec_warm_range_sg13g2.tcl). It also checks the triode fit against the hand value of the degraded square law, i = k((VGS - VT) VDS - VDS^2/2) / (1 + theta (VGS - VT)), whose third-order coefficient at a held VDS is k theta^2 (VDS + theta VDS^2/2) / (1 + theta (VGS - VT))^4.

The fit leaves out the capacitance of the common source, which the frozen runs show as a 10 to 20 % loss of c1 at 2.4 GHz. The predicted IIP3 therefore lies 0.5 to 1.3 dB over the simulated one on SKY130.

A budget that cannot be met (a quiescent VDS under zero after the lift, a sink VDSAT that no VGS reaches, a resistor shorter than the kit allows, a bias past a table) stops the sizer with the budget line, the corner and the spec keys that the step reads (for instance ``'lo_dbm' = 15``), and no file is written. Each step names its own budget line and the corner whose table it reads before it starts, and a failure inside it is charged to that line. For a trial spec the keys named are those in which it differs from the shipped spec. A weak LO converts little, so the RD that gives the core gain pulls the IF DC so low that the quad leaves its tables. A SKY130 spec with an LO of -12 or -15 dBm is therefore refused on the line core_gain at the typical corner, and the message names RD and the IF DC.

The pure cubic puts P1dB 9.6 dB under IIP3. That rule read -12.22 dBm on SG13G2, a MISS of the -12 dBm limit, while a sweep of the conversion testbench at tt compressed by 1 dB at -10.4 dBm (``signoff sim signoff/mixer_sg13g2.toml conversion --corner tt --schematic --at rf_on=1,3.162,5.012,6.310,7.943,10,12.59,15.85``, RF from -30 to -6 dBm, the crossing interpolated between -12 and -10 dBm). The large-signal model reads -10.01 dBm. The same sweep on SKY130 expanded by 0.12 dB first and was still 0.90 dB under its -30 dBm gain at -6 dBm, where the switch-pair model reads -6.20 dBm. A linear part taken at 5 mV instead of the fit read -14.2 dBm on SG13G2, because so small an amplitude sees the slope of one 50 mV VGS segment of the table. tests/size.test checks that the IF current is linear at small amplitude and that the search lands where the fundamental is 1 dB under the fitted line. ``cocmix sim`` holds the typical prediction to the compression testbench at tt (:doc:`benches`, section Predicted against simulated).

Predictions and limits
----------------------

``cocmix size`` prints one line a limit row of the spec, with the predicted figure, the limit, the margin (negative outside the limit) and the corner of the prediction. A row whose prediction falls outside its limit is marked MISS. A binding row that misses makes the command exit with status 1 after the sizes are written, so that they can still be netlisted and simulated. A stretch row (marked with an asterisk) that misses is printed only. Rows that the sizer does not predict (LO feedthrough, noise figure, area) are printed as none. When the spec's RF level lies less than 10 dB under the predicted P1dB, a warning says that the conversion figures are no longer small-signal.

Predictions of the shipped specs (``bin/cocmix size SPEC`` at 2dc4f5c, run by ``make test``):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - sky130A predicted, margin, corner
     - ihp-sg13g2 predicted, margin, corner
   * - conversion gain
     - min -4 dB
     - 2.58 dB, +6.58 dB, tt
     - 0.68 dB, +4.68 dB, tt
   * - IIP3
     - min -3 dBm
     - 0.31 dBm, +3.31 dB, tt
     - -1.80 dBm, +1.20 dB, tt
   * - P1dB
     - min -12 dBm
     - -3.55 dBm, +8.45 dB, tt (switch pair)
     - -10.25 dBm, +1.75 dB, tt (switch pair)
   * - supply current
     - max 16 mA
     - 10.34 mA, +5.66 mA, tt
     - 8.53 mA, +7.47 mA, tt
   * - IF bandwidth
     - min 150 MHz
     - 934.75 MHz, +784.75 MHz, tt
     - 979.33 MHz, +829.33 MHz, tt

The SKY130 sizer also prints the gain of the drawn core, 2.80 dB (section Wiring of the drawn core). At 1.7 V on SKY130 the IF drop ceiling cuts the core gain under the budget's, so that P1dB at the low-supply corner stays on its limit (section Prediction study).

Budgets
-------

.. list-table::
   :header-rows: 1

   * - budget line
     - sky130A
     - ihp-sg13g2
   * - V-I pair L, overdrive
     - 0.3 um, 0.27 V
     - 0.13 um, 0.22 V
   * - core current per V-I device, quiescent
     - 1.1 mA
     - 0.8 mA
   * - triode margin
     - 95 mV
     - 70 mV
   * - quad L, VGS - VT
     - 0.15 um, +16 mV
     - 0.13 um, +25 mV
   * - core gain
     - 1.0334
     - 0.8267
   * - wiring resistance, switch source and V-I gate
     - 7 ohm, 27 ohm
     - none
   * - finger width, quad and V-I pair
     - 4.5 um, 4 um
     - 6 um, 9 um
   * - follower L, current, gain
     - 0.15 um, 3.5 mA, 0.635
     - 0.15 um, 3.2 mA, 0.65
   * - sink L, VDSAT
     - 0.3 um, 0.08 V
     - 0.3 um, 0.137 V
   * - reference current
     - 50 uA
     - 50 uA

The core gain is the value that RD is first set for. Only the IF drop ceiling (step 6 of Method) sets it lower. Both values are those that the conversion model of step 4 gives for the load resistors of the budgets before it (1.12 and 0.8 under the earlier model, which took the large-signal commutation and left the quad's output conductance out), so the netlists did not change with the model.

The PSP model's vdss does not fall below about 0.12 V even in weak inversion, so a 0.10 V sink target on SG13G2 asks for a sink of 3000 um. The SKY130 triode margin, quad VGS - VT, core gain, follower gain and sink VDSAT come from section Sweep misses on SKY130, its finger widths from the core layout (Core layout, section Attempts), and the SG13G2 follower current, triode margin and sink VDSAT from section Sweep misses on SG13G2.

Wiring of the drawn core
------------------------

The budget line wiring_resistance gives the resistance that the layout of gilbert_core puts between each V-I drain and the sources of its switch pair (source) and in series with each V-I gate (gate). The sizer sizes RD for the schematic as before and prints the gain that the drawn core will have, so ``cocmix size`` shows the loss of the layout before it is extracted. The SKY130 values are fitted to the loss split of the drawn core (Core layout, section Split of the loss): the source resistance is the one whose share loss equals the gain recovered with tn and tp shorted, and the gate resistance the one whose divider loss equals the gain recovered with RFP and RFN shorted. On the paired-row layout of d29b633 tn and tp recover 0.38 dB and RFP and RFN 0.11 dB, which gives 7 ohm and 27 ohm. The sizer then predicts 2.80 dB for the drawn core against 3.28 dB for the schematic, a loss of 0.49 dB, while the rc core loses 0.77 dB at tt. Most of the rest is the capacitance on tn and tp, which the line does not hold. SG13G2 has no layout yet and carries zero.

RD is not raised to make up for the wiring, because the schematic has no room for the extra gain. Two re-sizes were run on a working tree of 53b65a7 with wiring_resistance at source 13 ohm and gate 80 ohm, the fit to the layout of 8e72e7c:

.. list-table::
   :header-rows: 1

   * - re-size
     - RD, IF DC at tt
     - result
   * - RD sized for the wired share and divider, held by the IF drop ceiling
     - 469.3 ohm (419.6 shipped), 1.087 V (1.163 V)
     - ``bin/cocmix sweep specs/sky130A.tcl -jobs 2``: lowest gain -2.25 dB (-2.84 dB shipped), but the M10 and M11 saturation_trough falls to -34.9 mV at fs, res high, 1.62 V, -40 C (+9.5 mV shipped)
   * - as above, and the V-I overdrive at 0.24 V instead of 0.27 V
     - 458.8 ohm, 1.088 V
     - ``signoff sim signoff/mixer_sky130.toml conversion --schematic``: fs_hot_low -1.55 dB (-2.79 dB shipped), tt 2.90 dB; the two-tone testbench misses the IIP3 row at ss_cold_low with -3.47 dBm (-1.90 dBm shipped) and reads -2.52 dBm at tt; the sweep was not run

The IF drop ceiling judges the process corners at the typical resistor corner only, so it let RD rise past what the sink trough allows with high-resistance loads. A lower V-I overdrive buys gain at the same IF drop but costs the IIP3 margin at the cold slow corner. The gain that the wiring takes must therefore come back from the layout.

Own runs
--------

``cocmix sim``, the region check and ``cocmix tables`` run ngspice in run folders of their own, whose .spiceinit carries the kit's ``spiceinit`` lines (:doc:`tables`). On SKY130 these lines set the HSPICE compatibility mode, which sets how a multi-finger device reads its width. Without it the conversion testbench read 3.19 dB and 9.52 mA at tt on the generated netlist, against the ``signoff sim`` figures of :doc:`design_review`, section Runs on the sized netlist. tests/sim.test runs the committed conversion testbench both ways at tt on both kits and holds the own run to ``signoff sim`` within 0.01 dB and 0.1 %. Without the hsa line the SKY130 comparison fails (3.188 dB).

Predicted against simulated
---------------------------

From ``bin/cocmix sim SPEC`` at 2dc4f5c (every testbench of ``cocmix sim`` and the region check at tt, 27 C and the nominal supply on the schematic, run by ``make test``). The tolerances of every comparison are given in :doc:`benches`, section Predicted against simulated. The P1dB compared is the one predicted for tt alone (``p1db_typical_dbm``), the lower of the switch pair's compression and the output clipping at tt. A miss is excused only by a prediction, agreement or region row of signoff/pending whose reason starts with the spec's path and the first 12 digits of its sha256, so a row measured on one spec excuses no other. Every comparison of both shipped specs is met, so no such row is listed.

.. list-table::
   :header-rows: 1

   * - figure
     - sky130A predicted
     - sky130A simulated
     - ihp-sg13g2 predicted
     - ihp-sg13g2 simulated
   * - conversion gain
     - 2.58 dB
     - 2.14 dB
     - 0.68 dB
     - 1.19 dB
   * - supply current
     - 10.34 mA
     - 10.08 mA
     - 8.53 mA
     - 9.42 mA
   * - IIP3
     - 0.31 dBm
     - -0.81 dBm
     - -1.80 dBm
     - -1.61 dBm
   * - P1dB at tt
     - -3.55 dBm
     - -3.53 dBm
     - -10.25 dBm
     - -10.41 dBm
   * - IF bandwidth
     - 934.7 MHz
     - 1009 MHz
     - 979.3 MHz
     - 1034 MHz

The region check at tt passes on both kits. In the same runs its worst margin is +61.0 mV for the triode rule of XM5 on SKY130 and +40.6 mV for the same rule on SG13G2. M5 sits at these drain voltages in the lolift testbench at tt:

.. list-table::
   :header-rows: 1

   * - kit
     - VDS quiescent
     - VDSAT
     - VDS mean over the LO period
     - VDS peak
   * - sky130A
     - 0.084 V
     - 0.208 V
     - 0.111 V
     - 0.138 V
   * - ihp-sg13g2
     - 0.117 V
     - 0.242 V
     - 0.163 V
     - 0.203 V

tests/size.test holds the sizer's LO lift within 20 mV of a 20 ns transient of gilbert_core alone with ideal bias. At tt the two agree to 4 mV.

The schematic figures at the six locked corners are given in :doc:`design_review`, section Runs on the sized netlist.

Prediction study
----------------

The predictions are checked away from the shipped specs on a grid of trial specs. Each trial spec in tests/cases/ sources a shipped spec and changes the keys of one grid point, and every other key stays that of the shipped spec.

.. list-table::
   :header-rows: 1

   * - axis
     - sky130A
     - ihp-sg13g2
   * - LO power
     - -6, -4, -2, 0 and +2 dBm
     - -6, -4, -2, 0 and +2 dBm
   * - RF / LO (IF)
     - 2.400 / 2.350 GHz (50 MHz), 2.450 / 2.350 GHz (100 MHz), 2.480 / 2.330 GHz (150 MHz), 2.480 / 2.430 GHz (50 MHz), 2.410 / 2.260 GHz (150 MHz), 2.4835 / 2.4335 GHz (50 MHz)
     - the same
   * - supply nominal
     - 1.7 and 1.9 V (1.8 V is the shipped spec)
     - 1.1 and 1.3 V (1.2 V is the shipped spec)
   * - two axes at once
     - 1.7 V with an LO of -4 and of -6 dBm
     - 1.1 V with an LO of -6 dBm

The runner runs ``cocmix size`` and ``cocmix sim`` on each spec in turn and reads the predicted and simulated figures from the run's sim.csv. It judges each figure again against the tolerance written in that file (1.5 dB or 15 %, the ``compared`` table of cocmix/sim.tcl), and it stops on a missing sim.csv, a garbled line, a missing figure or a verdict that disagrees with the figures (tests/study.test). A bandwidth given as a lower bound reads BOUND and counts as a miss. A spec that the spec check or the sizer refuses is reported with its message. ``cocmix sim`` exits 1 on every trial spec with a miss, because the pending rows excuse the shipped specs only. The runner prints each line of ``cocmix sim`` that marks a miss (MISS, DISAGREES or UNDECIDED), and it exits 1 only when a run gives no sim.csv. Every run is at tt, 27 C and the spec's nominal supply, as in ``cocmix sim``. It writes its rows as a TSV file beside the table, and ``-before TSV`` sets an earlier run's cell beside each cell of the new one.

The tables below were made at 3d50721, with the runs of the same grid at 3d80b58, before the conversion, third-order and IF-node models, beside them::

    taskset -c 6,7 tclsh tools/prediction_study.tcl -out build/study/sky130A.rst -before build/study/before_sky130A.tsv specs/sky130A.tcl tests/cases/study_sky130_*.tcl
    taskset -c 6,7 tclsh tools/prediction_study.tcl -out build/study/ihp-sg13g2.rst -before build/study/before_ihp-sg13g2.tsv specs/ihp-sg13g2.tcl tests/cases/study_sg13g2_*.tcl

The earlier runs were made in a checkout of 3d80b58 with the study tool of a9e2758 put in (its header reads 3d80b58-dirty), with the same commands and no ``-before``. Each cell gives the predicted and the simulated figure and the verdict, then the same of the earlier run. The study's sizes differ between the two runs wherever a model feeds the sizer, so the simulated figures of a trial spec can differ as well. The shipped specs size the same netlists in both.

.. generated by tools/prediction_study.tcl at 3d50721 from specs/sky130A.tcl tests/cases/study_sky130_lo_0dbm.tcl tests/cases/study_sky130_lo_m2dbm.tcl tests/cases/study_sky130_lo_m4dbm.tcl tests/cases/study_sky130_lo_m6dbm.tcl tests/cases/study_sky130_lo_p2dbm.tcl tests/cases/study_sky130_rf2400_lo2350.tcl tests/cases/study_sky130_rf2410_lo2260.tcl tests/cases/study_sky130_rf2450_lo2350.tcl tests/cases/study_sky130_rf2480_lo2330.tcl tests/cases/study_sky130_rf2480_lo2430.tcl tests/cases/study_sky130_rf2483_lo2433.tcl tests/cases/study_sky130_supply_1v7.tcl tests/cases/study_sky130_supply_1v7_lo_m4dbm.tcl tests/cases/study_sky130_supply_1v7_lo_m6dbm.tcl tests/cases/study_sky130_supply_1v9.tcl, beside build/study/before_sky130A.tsv

.. list-table::
   :header-rows: 1

   * - spec
     - gain, dB
     - current, mA
     - IIP3, dBm
     - P1dB, dBm
     - IF bandwidth, MHz
   * - sky130A
     - 2.58 / 2.14 met; before 3.28 / 2.14 met
     - 10.34 / 10.08 met; before 10.34 / 10.08 met
     - 0.31 / -0.81 met; before 4.25 / -0.81 MISS
     - -3.55 / -3.52 met; before -3.55 / -3.52 met
     - 935 / 1009 met; before 1482 / 1009 MISS
   * - study_sky130_lo_0dbm
     - 2.61 / 2.14 met; before 3.31 / 2.85 met
     - 10.71 / 10.51 met; before 10.71 / 10.47 met
     - 0.38 / -0.47 met; before 9.36 / -0.71 MISS
     - -3.84 / -3.99 met; before -3.75 / -4.08 met
     - 1145 / 1267 met; before 1685 / 1126 MISS
   * - study_sky130_lo_m2dbm
     - 2.58 / 2.15 met; before 3.28 / 2.11 met
     - 10.32 / 10.06 met; before 10.32 / 10.06 met
     - 0.30 / -0.79 met; before 4.20 / -0.82 MISS
     - -3.54 / -3.51 met; before -3.54 / -3.51 met
     - 924 / 996 met; before 1472 / 1003 MISS
   * - study_sky130_lo_m4dbm
     - 1.91 / 1.57 met; before 3.26 / 1.21 MISS
     - 10.06 / 9.79 met; before 10.06 / 9.79 met
     - 0.19 / -0.29 met; before 0.17 / -0.29 met
     - -3.71 / -2.78 met; before -3.80 / -2.80 met
     - 787 / 844 met; before 1284 / 903 MISS
   * - study_sky130_lo_m6dbm
     - 0.35 / 0.30 met; before 3.15 / 0.23 MISS
     - 9.88 / 9.61 met; before 9.88 / 9.61 met
     - 0.09 / -0.35 met; before -2.60 / -0.42 MISS
     - -3.51 / -2.20 met; before -3.51 / -2.21 met
     - 746 / 808 met; before 1118 / 819 MISS
   * - study_sky130_lo_p2dbm
     - refused; refused before
     - refused; refused before
     - refused; refused before
     - refused; refused before
     - refused; refused before
   * - study_sky130_rf2400_lo2350
     - 2.58 / 2.19 met; before 3.28 / 2.19 met
     - 10.34 / 10.12 met; before 10.34 / 10.12 met
     - 0.31 / -0.73 met; before 4.25 / -0.73 MISS
     - -3.55 / -3.57 met; before -3.55 / -3.57 met
     - 934 / 1005 met; before 1482 / 1005 MISS
   * - study_sky130_rf2410_lo2260
     - 2.59 / 2.10 met; before 3.29 / 2.10 met
     - 10.34 / 10.12 met; before 10.34 / 10.12 met
     - 0.31 / -0.89 met; before 4.25 / -0.89 MISS
     - -3.55 / -3.52 met; before -3.55 / -3.52 met
     - 935 / 1018 met; before 1482 / 1018 MISS
   * - study_sky130_rf2450_lo2350
     - 2.60 / 2.17 met; before 3.29 / 2.16 met
     - 10.34 / 10.12 met; before 10.34 / 10.12 met
     - 0.30 / -0.91 met; before 4.23 / -0.94 MISS
     - -3.56 / -3.55 met; before -3.56 / -3.54 met
     - 934 / 1010 met; before 1482 / 1011 MISS
   * - study_sky130_rf2480_lo2330
     - 2.60 / 2.12 met; before 3.30 / 2.12 met
     - 10.34 / 10.12 met; before 10.34 / 10.12 met
     - 0.29 / -1.02 met; before 4.23 / -1.02 MISS
     - -3.56 / -3.53 met; before -3.56 / -3.53 met
     - 934 / 1020 met; before 1482 / 1020 MISS
   * - study_sky130_rf2480_lo2430
     - 2.60 / 2.20 met; before 3.30 / 2.20 met
     - 10.34 / 10.12 met; before 10.34 / 10.12 met
     - 0.29 / -0.72 met; before 4.22 / -0.72 MISS
     - -3.56 / -3.57 met; before -3.56 / -3.57 met
     - 934 / 1006 met; before 1481 / 1006 MISS
   * - study_sky130_rf2483_lo2433
     - refused; refused before
     - refused; refused before
     - refused; refused before
     - refused; refused before
     - refused; refused before
   * - study_sky130_supply_1v7
     - 2.52 / 2.21 met; before 3.24 / 2.17 met
     - 10.26 / 9.59 met; before 10.26 / 9.60 met
     - 0.40 / -0.71 met; before 3.18 / -0.79 MISS
     - -3.63 / -4.05 met; before -3.63 / -4.04 met
     - 845 / 889 met; before 1381 / 894 MISS
   * - study_sky130_supply_1v7_lo_m4dbm
     - 1.32 / 1.08 met; before 2.83 / 1.03 MISS
     - 9.99 / 9.34 met; before 9.99 / 9.35 met
     - 0.36 / -0.42 met; before -0.60 / -0.39 met
     - -3.79 / -3.30 met; before -3.79 / -3.30 met
     - 781 / 824 met; before 1251 / 832 MISS
   * - study_sky130_supply_1v7_lo_m6dbm
     - -0.21 / -0.12 met; before 2.13 / -0.19 MISS
     - 9.81 / 9.18 met; before 9.81 / 9.18 met
     - 0.25 / -0.23 met; before -3.26 / -0.20 MISS
     - -3.69 / -2.80 met; before -3.69 / -2.81 met
     - 738 / 786 met; before 1163 / 796 MISS
   * - study_sky130_supply_1v9
     - refused; refused before
     - refused; refused before
     - refused; refused before
     - refused; refused before
     - refused; refused before

Cells give predicted / simulated and the verdict.
Misses: gain_db 0, supply_ma 0, iip3_dbm 0, p1db_dbm 0, bw_mhz 0.
Misses before: gain_db 4, supply_ma 0, iip3_dbm 11, p1db_dbm 0, bw_mhz 13.

* tests/cases/study_sky130_lo_p2dbm.tcl (refused): budget line 'vi_overdrive' cannot be met at tt, 27 C, 1.8 V (spec keys that differ from specs/sky130A.tcl: 'lo_dbm' = 2 (shipped -1.9)): VDS 0.0351604 V is past the table nmos_tt_27.tsv (0.05 to 1.8 V)
* tests/cases/study_sky130_rf2483_lo2433.tcl (refused): keys 'rf_hz', 'lo_hz', 'if_hz' (2483500000, 2433500000, 50000000 Hz) have a common divisor of 500000 Hz, which needs a window of 2 us, longer than 1 us
* tests/cases/study_sky130_supply_1v9.tcl (refused): key 'supply nominal' is 1.9 V, so the high supply (tolerance 0.1) is 2.09 V, above 1.98 V: the core devices are rated for 1.95 V (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET, operating voltages where the SPICE models are valid) and the locked corners reach 1.98 V

.. generated by tools/prediction_study.tcl at a61f028 from specs/ihp-sg13g2.tcl tests/cases/study_sg13g2_lo_0dbm.tcl tests/cases/study_sg13g2_lo_m2dbm.tcl tests/cases/study_sg13g2_lo_m4dbm.tcl tests/cases/study_sg13g2_lo_m6dbm.tcl tests/cases/study_sg13g2_lo_p2dbm.tcl tests/cases/study_sg13g2_rf2400_lo2350.tcl tests/cases/study_sg13g2_rf2410_lo2260.tcl tests/cases/study_sg13g2_rf2450_lo2350.tcl tests/cases/study_sg13g2_rf2480_lo2330.tcl tests/cases/study_sg13g2_rf2480_lo2430.tcl tests/cases/study_sg13g2_rf2483_lo2433.tcl tests/cases/study_sg13g2_supply_1v1.tcl tests/cases/study_sg13g2_supply_1v1_lo_m6dbm.tcl tests/cases/study_sg13g2_supply_1v3.tcl, beside build/study/before_ihp-sg13g2.tsv

.. list-table::
   :header-rows: 1

   * - spec
     - gain, dB
     - current, mA
     - IIP3, dBm
     - P1dB, dBm
     - IF bandwidth, MHz
   * - ihp-sg13g2
     - 0.68 / 1.19 met; before 0.40 / 1.19 met
     - 8.53 / 9.42 met; before 8.53 / 9.42 met
     - -1.80 / -1.61 met; before -1.69 / -1.61 met
     - -10.25 / -10.41 met; before -10.25 / -10.41 met
     - 979 / 1034 met; before 1100 / 1034 met
   * - study_sg13g2_lo_0dbm
     - 0.69 / 1.28 met; before 0.41 / 1.48 met
     - 8.70 / 9.68 met; before 8.70 / 9.68 met
     - -1.75 / -1.54 met; before 4.81 / -1.52 MISS
     - -10.10 / -10.41 met; before -10.10 / -10.43 met
     - 1111 / 1182 met; before 1233 / 1154 met
   * - study_sg13g2_lo_m2dbm
     - 0.68 / 1.19 met; before 0.40 / 1.17 met
     - 8.52 / 9.41 met; before 8.52 / 9.41 met
     - -1.81 / -1.56 met; before -1.81 / -1.52 met
     - -10.25 / -10.42 met; before -10.25 / -10.42 met
     - 974 / 1028 met; before 1095 / 1030 met
   * - study_sg13g2_lo_m4dbm
     - 0.68 / 0.96 met; before 0.39 / 0.59 met
     - 8.43 / 9.21 met; before 8.43 / 9.28 met
     - -1.97 / -1.64 met; before -1.61 / -1.59 met
     - -10.49 / -10.42 met; before -10.49 / -10.37 met
     - 867 / 919 met; before 1007 / 960 met
   * - study_sg13g2_lo_m6dbm
     - 0.67 / 0.66 met; before 0.39 / -0.24 met
     - 8.36 / 9.12 met; before 8.36 / 9.12 met
     - -1.92 / -1.24 met; before 1.71 / -1.16 MISS
     - -10.41 / -10.25 met; before -10.32 / -10.16 met
     - 750 / 807 met; before 918 / 896 met
   * - study_sg13g2_lo_p2dbm
     - 0.71 / 1.14 met; before 0.43 / 1.47 met
     - 9.06 / 9.97 met; before 9.06 / 9.97 met
     - -1.62 / -1.73 met; before 2.86 / -1.74 MISS
     - -10.12 / -10.58 met; before -10.20 / -10.62 met
     - 1335 / 1435 met; before 1481 / 1381 met
   * - study_sg13g2_rf2400_lo2350
     - 0.68 / 1.21 met; before 0.40 / 1.21 met
     - 8.53 / 9.42 met; before 8.53 / 9.42 met
     - -1.80 / -1.60 met; before -1.69 / -1.60 met
     - -10.25 / -10.41 met; before -10.25 / -10.41 met
     - 979 / 1028 met; before 1099 / 1028 met
   * - study_sg13g2_rf2410_lo2260
     - 0.68 / 1.14 met; before 0.40 / 1.14 met
     - 8.53 / 9.42 met; before 8.53 / 9.42 met
     - -1.80 / -1.54 met; before -1.69 / -1.54 met
     - -10.25 / -10.41 met; before -10.25 / -10.41 met
     - 979 / 1045 met; before 1100 / 1045 met
   * - study_sg13g2_rf2450_lo2350
     - 0.69 / 1.19 met; before 0.40 / 1.19 met
     - 8.53 / 9.42 met; before 8.53 / 9.42 met
     - -1.80 / -1.56 met; before -1.70 / -1.67 met
     - -10.26 / -10.42 met; before -10.26 / -10.42 met
     - 979 / 1034 met; before 1099 / 1034 met
   * - study_sg13g2_rf2480_lo2330
     - 0.69 / 1.14 met; before 0.40 / 1.14 met
     - 8.53 / 9.42 met; before 8.53 / 9.42 met
     - -1.81 / -1.59 met; before -1.70 / -1.59 met
     - -10.26 / -10.42 met; before -10.26 / -10.42 met
     - 979 / 1045 met; before 1099 / 1045 met
   * - study_sg13g2_rf2480_lo2430
     - 0.69 / 1.22 met; before 0.40 / 1.21 met
     - 8.53 / 9.42 met; before 8.53 / 9.42 met
     - -1.81 / -1.63 met; before -1.71 / -1.62 met
     - -10.26 / -10.42 met; before -10.26 / -10.42 met
     - 978 / 1028 met; before 1098 / 1028 met
   * - study_sg13g2_rf2483_lo2433
     - refused; refused before
     - refused; refused before
     - refused; refused before
     - refused; refused before
     - refused; refused before
   * - study_sg13g2_supply_1v1
     - 0.68 / 1.15 met; before 0.40 / 1.14 met
     - 8.50 / 9.24 met; before 8.50 / 9.24 met
     - -1.76 / -1.65 met; before -1.47 / -1.69 met
     - -10.17 / -10.51 met; before -10.17 / -10.51 met
     - 874 / 922 met; before 990 / 924 met
   * - study_sg13g2_supply_1v1_lo_m6dbm
     - 0.67 / 0.71 met; before 0.39 / -0.20 met
     - 8.34 / 8.97 met; before 8.34 / 9.03 met
     - -1.86 / -1.45 met; before 1.97 / -1.36 MISS
     - -10.49 / -10.42 met; before -10.40 / -10.31 met
     - 668 / 722 met; before 826 / 804 met
   * - study_sg13g2_supply_1v3
     - 0.68 / 1.22 met; before 0.40 / 1.22 met
     - 8.55 / 9.56 met; before 8.55 / 9.56 met
     - -1.85 / -1.50 met; before -1.73 / -1.54 met
     - -10.34 / -10.34 met; before -10.34 / -10.34 met
     - 1071 / 1136 met; before 1203 / 1136 met

Cells give predicted / simulated and the verdict.
Misses: gain_db 0, supply_ma 0, iip3_dbm 0, p1db_dbm 0, bw_mhz 0.
Misses before: gain_db 0, supply_ma 0, iip3_dbm 4, p1db_dbm 0, bw_mhz 0.

* tests/cases/study_sg13g2_rf2483_lo2433.tcl (refused): keys 'rf_hz', 'lo_hz', 'if_hz' (2483500000, 2433500000, 50000000 Hz) have a common divisor of 500000 Hz, which needs a window of 2 us, longer than 1 us

Misses by figure, the shipped spec's row included, at 3d50721 and, in parentheses, at 3d80b58:

.. list-table::
   :header-rows: 1

   * - figure
     - sky130A, of 13 simulated specs
     - ihp-sg13g2, of 14 simulated specs
   * - conversion gain
     - 0 (4)
     - 0 (0)
   * - supply current
     - 0 (0)
     - 0 (0)
   * - IIP3
     - 0 (11)
     - 0 (4)
   * - P1dB
     - 0 (0)
     - 0 (0)
   * - IF bandwidth
     - 0 (13)
     - 0 (0)

Over the grid the simulated figure lies from the prediction by:

.. list-table::
   :header-rows: 1

   * - figure
     - sky130A
     - ihp-sg13g2
   * - conversion gain
     - -0.49 to +0.09 dB
     - -0.01 to +0.59 dB
   * - supply current
     - -6.5 to -1.9 %
     - +7.6 to +11.8 %
   * - IIP3
     - -1.32 to -0.45 dB
     - -0.10 to +0.68 dB
   * - P1dB
     - -0.42 to +1.31 dB
     - -0.46 to +0.16 dB
   * - IF bandwidth
     - +5.3 to +10.7 %
     - +5.0 to +8.0 %

The conversion gain follows the small-signal model of step 4 (section Method), whose runs are in the record Switching model of the quad. Before it, the SKY130 gain was predicted 1.1 to 1.6 dB high at the shipped LO and missed on the four specs with an LO of -4 or -6 dBm, because the large-signal commutation switches the pair more sharply than the small-signal split and the quad's output conductance beside RD was left out. IIP3 follows the LO-period fit of section Third-order term (record IIP3 model attempts) and sits 0.5 to 1.3 dB over the simulation on SKY130, because the fit leaves out the capacitance of the common source. The IF bandwidth follows the node capacitances of step 8 (record IF-node capacitance) and lies 5 to 11 % under the simulation, mostly the 50 fF of the wiring_cap line, which the schematic does not have. The SG13G2 supply current stays 8 to 12 % over its prediction.

The 1.9 V spec is refused by design, because its high supply lies over the rating. The sizer refuses the SKY130 spec with an LO of +2 dBm (budget line 'vi_overdrive', a VDS of 0.035 V under the table), because the fixed 95 mV triode margin leaves the larger LO lift no VDS inside the table. That margin is a budget line that a stronger LO would have to derive from the spec (``cocmix:study:sky130A``). The grid point of 2.4835 / 2.4335 GHz is refused by the spec check on both kits, because its window would be 2 us. The study before these models is kept in the record Prediction study at 2703639 and 36c2a98.

SG13G2 output stack
-------------------

The SG13G2 output stack is the tight one. With the first budget (follower gain 0.55, core gain 1.0, follower 192 um) the IF outputs sat at 0.13 V at sf_hot_low, the sinks left saturation and the gain fell to -2.36 dB there, with trough margins of -129, -20, -168 and -127 mV at ss_hot_low, ss_cold_low, sf_hot_low and fs_hot_low. Three budgets were tried with the same sizer (``signoff sim CONFIG conversion|headroom --corner CORNER --schematic``):

.. list-table::
   :header-rows: 1

   * - attempt
     - worst gain
     - trough margins at ss_hot_low, ss_cold_low, sf_hot_low, fs_hot_low
   * - A, follower gain 0.6
     - -0.58 dB
     - -86, +37, -128, -69 mV
   * - B, follower gain 0.6, core gain 0.85
     - -1.81 dB
     - -42, +71, -85, -21 mV
   * - C, follower gain 0.65, core gain 0.9 (kept)
     - -0.70 dB
     - -1, +116, -39, +32 mV

With attempt C the IF outputs sit at 0.29 to 0.65 V. A wider follower lowers its VGS and raises the outputs, and it also raises the gain where the sinks had left saturation. Attempt C needs an 854 um follower and still missed the sink rule at three corners. The budget that closes it is attempt J of section Region misses and gain spread. The conversion testbench at sf_hot_low with the first budget, run on a copy of the deck that is not kept in the repository, gave -2.36 dB at -30 dBm, -2.60 dB at -12 dBm and -2.91 dB at -9 dBm, so even there the gain had not compressed by 1 dB at the P1dB limit. The compression testbench figure at sf_hot_low is given in :doc:`benches`, section Two-tone and compression figures.

Region misses and gain spread
-----------------------------

Two region rules missed at the locked corners with the budgets of 11e6f16, and the SKY130 gain spread 8.60 dB over them (-1.38 dB at fs_hot_low to +7.22 dB at ff_cold_high). The triode rule of M5 and M6 (LO-period mean VDS at most VDSAT - 50 mV, lolift testbench, ``m5_margin_mean``) read VDSAT - 26.8 mV at ff_cold_high on SKY130. The sink rule at the trough of the IF swing with -12 dBm of RF (at least VDSAT + 50 mV, headroom testbench, ``sink_margin_trough``) read -1, -39 and +32 mV at ss_hot_low, sf_hot_low and fs_hot_low on SG13G2. Attempts D to J below were made on candidate netlists written under build/attempts/NAME/ by ``bin/cocmix netlist specs/KIT.tcl -out build/attempts/NAME/gilbert_mixer.spice`` after a change of the budget in kits/KIT/kit.tcl, or of the topology for D and E. Attempt D is kept as doc/attempts/constant_gm.patch, which applies to 11e6f16.

Every bench was run at the six locked corners on a copy of signoff/mixer_KIT.toml whose ``schematic`` names the candidate and whose ``name`` is its own, as ``make halving`` does (``signoff sim build/attempts/NAME/mixer_KIT.toml BENCH --schematic``). The sweep and the hot, low-resistor, high-supply point were run with tools/corner_run.tcl, which runs a committed testbench on any netlist at a process, resistor corner (the capacitor corner follows it), temperature and supply of the kit's header:

    tclsh tools/corner_run.tcl sky130A build/attempts/NAME/gilbert_mixer.spice conversion ss low 125 1.98 FOLDER

The sweep holds 135 points of the conversion testbench: tt, ss, ff, sf and fs, resistors low, typ and high, -40, 27 and 125 C, 1.62, 1.8 and 1.98 V. tests/corner_run.test holds the own run at ff, low resistors, -40 C and 1.98 V to ``signoff sim`` at ff_cold_high within 0.01 dB and 0.1 %.

.. list-table::
   :header-rows: 1

   * - attempt
     - kit
     - change
     - outcome
   * - D
     - sky130A
     - constant-gm reference for the two core replicas (XMP4, XMP5), K = 4, unit 4/1 um, R of res_high_po at 2.85 um like RD, with its own start-up. The followers keep the VGS/R reference
     - not adopted
   * - E
     - sky130A
     - D with core gain 1.0
     - not adopted
   * - F
     - sky130A
     - triode margin 85 mV
     - refused by the sizer, the IF outputs sit at 0.082 V at ss, -40 C, 1.62 V, under the sink VDSAT of 0.1 V
   * - G
     - sky130A
     - triode margin 85 mV, core gain 1.15
     - adopted at 8b8d8fc
   * - H
     - ihp-sg13g2
     - core gain 0.8
     - not adopted
   * - I
     - ihp-sg13g2
     - sink VDSAT 0.13 V
     - not adopted
   * - J
     - ihp-sg13g2
     - core gain 0.8, sink VDSAT 0.13 V
     - adopted at 8b8d8fc

The SKY130 figures are given below. The triode and sink margins are those to the rule at the worst of the six corners, and the current is the highest of the five processes at 125 C, low resistors and 1.98 V.

.. list-table::
   :header-rows: 1

   * - attempt
     - triode margin, ff_cold_high
     - sink trough margin
     - gain, six corners
     - gain, sweep
     - current, 125 C, low R, 1.98 V
     - rows
   * - 11e6f16
     - -23.2 mV
     - +31 mV, ss_cold_low
     - -1.38 to +7.22 dB (8.60 dB)
     - -1.52 to +10.43 dB (11.95 dB)
     - 11.76 mA (fs)
     - every row met
   * - D
     - -26.3 mV
     - -144 mV, fs_hot_low
     - -10.52 to +7.52 dB (18.04 dB)
     - -10.52 to +11.11 dB (21.63 dB)
     - 12.87 mA (ss)
     - gain misses at sf_hot_low (-5.16 dB) and fs_hot_low (-10.52 dB), no P1dB there
   * - E
     - -33.3 mV
     - -24 mV, fs_hot_low
     - -6.32 to +6.16 dB (12.48 dB)
     - not run
     - 14.10 mA (fs)
     - gain misses at sf_hot_low (-5.12 dB) and fs_hot_low (-6.32 dB)
   * - G
     - +3.1 mV
     - +42 mV, ss_cold_low
     - -2.83 to +5.73 dB (8.56 dB)
     - -2.99 to +9.34 dB (12.32 dB)
     - 11.93 mA (fs)
     - every row met, least margin 1.17 dB of gain at fs_hot_low

Attempt D leaves the gain at ff_cold_high where it was, because there the constant-gm current equals that of the VGS/R reference (M5 carries 1.62 against 1.69 mA in an operating point). At fs_hot_low it raises the core current by 71 % but gm RD of M5 by only 11 %. M5 (L = 0.3 um) then runs at 0.52 V of overdrive, where its gm no longer follows the square law that makes a constant-gm reference hold gm R. The extra drop across RD takes the core IF node to 0.75 V and the IF outputs to 0.09 V, the sinks leave saturation and the gain collapses. The compression testbench then expands by 2.0 and 5.1 dB and never compresses by 1 dB. At the hot, low-resistor, high-supply point the gain of D lies at -3.57 to -5.94 dB over the five processes, against -0.79 to +1.18 dB today. Attempt E cuts the drop with a lower core gain, but the IF outputs at fs_hot_low still sit low enough to break the sink rule and the gain row. Neither holds the gain nearer than the VGS/R reference does, so the core keeps the VGS/R reference.

Attempt G lowers the quiescent VDS of M5 by 25 mV, and the lower core gain keeps the drop across RD, and so the IF outputs, where they were. It meets the triode rule at the six corners. The figures of its rows stand in the README, section Results. In the sweep its lowest gain is -2.99 dB (ss, low resistors, 125 C, 1.62 V), 1.01 dB inside the limit. The sizer's model of the V-I pair now expands by 8 % between 50 and 100 mV a gate, so tests/size.test checks its proportionality at 12.5 and 25 mV.

The SG13G2 figures are given below, with the trough margin to the +50 mV rule at the worst corner.

.. list-table::
   :header-rows: 1

   * - attempt
     - trough at ss_hot_low, sf_hot_low, fs_hot_low
     - trough margin
     - gain, six corners
     - highest current
   * - C
     - -1, -39, +32 mV
     - -89 mV, sf_hot_low
     - -0.73 to +3.13 dB
     - 13.33 mA, sf_hot_low
   * - H
     - +36, -0.1, +70 mV
     - -50 mV, sf_hot_low
     - -1.65 to +2.34 dB
     - 13.63 mA, sf_hot_low
   * - I
     - +44, +17, +83 mV
     - -33 mV, sf_hot_low
     - -0.75 to +3.19 dB
     - 14.05 mA, fs_hot_low
   * - J
     - +80, +55, +120 mV
     - +5 mV, sf_hot_low
     - -1.66 to +2.41 dB
     - 14.38 mA, fs_hot_low

The lower core gain raises the IF node and narrows the swing, and the wider sinks (VDSAT 0.13 V at tt) lower the rule itself. Neither alone is enough at sf_hot_low. Attempt J meets every row at the six corners, with 2.34 dB of gain and 1.62 mA of current margin. Its worst of the 30 feedthrough samples is -42.57 dBm, 3.97 dB under the own target of kits/ihp-sg13g2/kit.tcl.

The SKY130 gain spread stays open (``cocmix:gain_spread``). Its best figure is that of attempt G, 8.56 dB over the six corners. It comes from the mobility of the triode V-I pair and, for 2.6 dB in 11e6f16, from the follower gain (0.54 at ss_hot_low to 0.73 at ff_cold_high).

Sweep misses on SG13G2
~~~~~~~~~~~~~~~~~~~~~~

The sweep of 3678da7 (:doc:`sweep`) found the supply current at 18.73 mA, over the 16 mA row, at sf, bcs, 1.32 V and 125 C, and two region misses: the triode rule of M5 and M6 by -3.4 mV at ff, wcs, 1.32 V and 27 C, and the saturation rule of the diode M9 by -18.3 mV at ff, wcs, 1.08 V and 125 C. An operating point at the current's worst point split it into 14.87 mA of followers, 3.46 mA of core and 0.52 mA of bias. The sinks carried 4.51 mA each at tt against the 3.5 mA budget, because they were sized against the mirror's current density at the budget's output DC (0.28 V) while the diode M9 sits at its VGS (0.33 V) and the sinks at the real output (0.52 V). The drain current of the L = 0.3 um device at that density rises by 25 % from a VDS of 0.4 to 0.65 V (an own operating point at tt, 27 C), so the error reached 29 % and grew with the supply.

Each attempt was sized from the shipped spec, and ``bin/cocmix sweep specs/ihp-sg13g2.tcl`` was run on it in a copy of the working tree of 62a301a with the change of the row. Margins are to the rules of :doc:`regions`.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - highest current
     - M5 triode_mean
     - M10 trough
     - M9 saturation
     - gain over the sweep
   * - 3678da7
     - none
     - 18.73 mA, sf, bcs, 1.32 V, 125 C
     - -3.4 mV
     - +1.8 mV
     - -18.3 mV
     - -1.69 to +3.34 dB
   * - K
     - sinks sized for the follower current at the tt output, the mirror at VDS = VGS (cocmix/size.tcl, step 7 of Method)
     - 16.25 mA, same point
     - -4.3 mV
     - +12.9 mV
     - -14.6 mV
     - -1.86 to +3.15 dB
   * - L
     - K, follower current 3.2 mA, triode margin 70 mV
     - 15.27 mA, same point
     - +5.0 mV
     - +24.5 mV
     - -14.6 mV
     - -1.94 to +3.14 dB
   * - M
     - L, sink VDSAT 0.145 V
     - 16.14 mA, ss, bcs, 1.32 V, 125 C
     - +3.7 mV
     - -18.4 mV
     - +28.9 mV
     - -1.83 to +3.23 dB
   * - N
     - L, sink VDSAT 0.137 V
     - 15.41 mA, sf, bcs, 1.32 V, 125 C
     - +3.7 mV
     - +4.5 mV
     - +7.9 mV
     - -1.92 to +3.15 dB

M9 is a diode in weak inversion at the fast, hot, high-resistor point (VGS 0.19 V against a vdss of 0.16 V). Its margin grows only with its current density, and the sinks share that density, so the sink VDSAT trades the M9 rule against the trough rule. Attempt N meets both, and every other figure of the sweep, and is adopted. Two other ways were tried at single operating points on hand-edited copies of the netlist that are not kept. A longer mirror and sink (L = 0.5 and 1 um at equal W/L) lowers VGS by 40 and 69 mV at ff and 125 C while vdss stays at 0.16 V, so the M9 margin falls. A follower that drives the mirror gates from the M9 drain (drain on VDD, a 34 kohm pull-down on NB) lifts the M9 drain by 0.17 to 0.47 V and meets the M9 rule at the five points run, but the sinks then copy the mirror at up to 0.5 V less VDS, and the follower current falls by 15 to 35 % against the same sizes without it (35 % at ss, bcs, 1.08 V and -40 C). It would also change the plan's topology, so it was not taken further.

Sweep misses on SKY130
~~~~~~~~~~~~~~~~~~~~~~

The corner sweep at 3678da7 (``make sweep``, :doc:`sweep`) found three region misses on SKY130 that the six locked corners do not reach. The sizes of 62a301a are those of 3678da7.

.. list-table::
   :header-rows: 1

   * - devices and rule
     - worst point
     - margin
   * - M1 to M4, threshold_high
     - ss, res low, 1.98 V, 125 C
     - -26.3 mV (threshold_low keeps +16.2 mV at ff, res high, 1.98 V, -40 C)
   * - M5, M6, triode_mean
     - ff, res high, 1.98 V, -40 C
     - -15.4 mV
   * - M10, M11, saturation_trough
     - fs, res high, 1.62 V, -40 C
     - -26.2 mV

Operating points at the worst points were taken on the netlist of 62a301a with the region check's testbench (``::cocmix::regions::deck``), to which a scratch copy that is not kept in the repository added prints of the device currents and bias nodes. It ran through ``::cocmix::sim::start_deck`` with the kit's header at each point and the capacitors typical, as in the sweep. Its margins equal those of the sweep to 0.1 mV.

.. list-table::
   :header-rows: 1

   * - point
     - quad VGS-VT
     - switch current
     - M5 VDS, quiescent and LO mean
     - M5 VDSAT
     - IFP, quiescent and trough
     - sink VDSAT
   * - tt, res typ, 1.8 V, 27 C
     - +41.9 mV
     - 0.642 mA
     - 81.9, 109.1 mV
     - 208.4 mV
     - 0.479, 0.293 V
     - 96.7 mV
   * - ss, res low, 1.98 V, 125 C
     - +126.3 mV
     - 0.718 mA
     - 102.7, 127.2 mV
     - 300.8 mV
     - 0.621, 0.469 V
     - 137.4 mV
   * - ff, res high, 1.98 V, -40 C
     - -33.8 mV
     - 0.676 mA
     - 79.9, 117.5 mV
     - 152.1 mV
     - 0.576, 0.330 V
     - 72.5 mV
   * - fs, res high, 1.62 V, -40 C
     - +12.4 mV
     - 0.546 mA
     - 61.0, 92.4 mV
     - 155.4 mV
     - 0.290, 0.093 V
     - 69.5 mV

The quad carries nearly the same current at both ends of its window, so its 160 mV span comes from the device. The sizes give eight fingers of 5.55 um, and at L = 0.15 um that width lies in a model bin of its own. A lone device held at one current density (that of VGS-VT = +25 mV at tt, 27 C, with VDS 1.25 V and VSB 0.1 V) of four fingers was run at ss, 125 C and ff, -40 C on a scratch deck that is not kept in the repository:

.. list-table::
   :header-rows: 1

   * - finger width
     - VGS-VT, ss, 125 C
     - VGS-VT, ff, -40 C
     - span
   * - 2 um
     - +75.7 mV
     - -7.7 mV
     - 83.4 mV
   * - 3 um
     - +73.4 mV
     - -7.6 mV
     - 81.0 mV
   * - 5.55 um
     - +101.4 mV
     - -44.9 mV
     - 146.3 mV
   * - 8 um
     - +86.4 mV
     - -21.4 mV
     - 107.8 mV
   * - 10 um
     - +86.5 mV
     - -21.2 mV
     - 107.7 mV

The device tables hold a 10 um device, so the sizer does not see the bin, and at tt the quad sits at +41.9 mV against the budget's +25 mV. The triode miss comes from the V-I overdrive. The fast, cold device needs less overdrive for the replica's current (M12 carries 44.4 uA at ff, res high, 1.98 V, -40 C against 47.4 uA at tt), so VDSAT of M5 falls to 152 mV against 208 mV at tt. The replica holds the quiescent VDS near 80 mV, and the LO lift of the mean grows from 27 to 38 mV because the quad sits 34 mV under threshold. The sink miss comes from the output level. At fs, res high, 1.62 V, -40 C the high RD and the slow, cold follower put IFP at 0.290 V before the LO is applied, and the -12 dBm input takes it down to 0.093 V.

Three attempts were made, each a change of the budget in kits/sky130A/kit.tcl of 62a301a and nothing else, so each is given in full. Each was sized by ``make`` and ``bin/cocmix netlist specs/sky130A.tcl``, swept by ``bin/cocmix sweep specs/sky130A.tcl -jobs 3`` and run at the six locked corners by ``signoff sim signoff/mixer_sky130.toml BENCH --schematic`` for the conversion, headroom, lolift, twotone and compression testbenches. Attempt R is the budget of b8b6b94.

.. list-table::
   :header-rows: 1

   * - attempt
     - budget against 62a301a
     - sizes that moved
   * - P
     - quad finger width 10 um (was 6), quad VGS-VT +16 mV (was +25), triode margin 90 mV (was 85), core gain 1.12 (was 1.15), sink VDSAT 0.08 V (was 0.10)
     - quad 49.44 um in 6 fingers, sinks 1469.64 um
   * - Q
     - P with follower gain 0.65 (was 0.62) and triode margin 100 mV
     - as P, followers 1020.16 um
   * - R
     - P with follower gain 0.635 and triode margin 95 mV
     - as P, followers 615.42 um, M5 87.48 um

The finger width puts the quad in the bin of the tables, and the lower VGS-VT centres its window. The sink VDSAT lowers the trough rule, and the follower gain lifts the outputs through a lower follower VGS, which lets the triode margin rise without a trough miss. The sweep figures are margins to the rule at the worst point.

.. list-table::
   :header-rows: 1

   * - run
     - quad threshold_high
     - quad threshold_low
     - M5 triode_mean
     - sink saturation_trough
     - gain, sweep
     - highest current
   * - 3678da7
     - -26.3 mV, ss, res low, 1.98 V, 125 C
     - +16.2 mV, ff, res high, 1.98 V, -40 C
     - -15.4 mV, ff, res high, 1.98 V, -40 C
     - -26.2 mV, fs, res high, 1.62 V, -40 C
     - -2.99 to +9.34 dB
     - 13.28 mA
   * - P
     - +6.1 mV, ss, res low, 1.98 V, 125 C
     - +5.2 mV, ff, res high, 1.62 V, -40 C
     - +2.9 mV, sf, res high, 1.62 V, -40 C
     - +11.6 mV, fs, res high, 1.62 V, -40 C
     - -3.09 to +8.28 dB
     - 13.12 mA
   * - Q
     - +4.5 mV, ss, res low, 1.98 V, 125 C
     - +5.4 mV, ff, res high, 1.62 V, -40 C
     - +11.8 mV, sf, res high, 1.62 V, -40 C
     - +21.5 mV, fs, res high, 1.62 V, -40 C
     - -2.86 to +8.13 dB
     - 13.20 mA
   * - R
     - +5.3 mV, ss, res low, 1.98 V, 125 C
     - +5.2 mV, ff, res high, 1.62 V, -40 C
     - +7.7 mV, sf, res high, 1.62 V, -40 C
     - +17.3 mV, fs, res high, 1.62 V, -40 C
     - -2.96 to +8.24 dB
     - 13.17 mA

The lowest gain lies at ss, res low, 1.62 V, 125 C, the highest at ff, res high, 1.98 V, -40 C, and the highest current at ss, res low, 1.98 V, -40 C in every run. No other rule of the sweep misses in any attempt. The worst figure of each row at the six locked corners is given below, with the first row run on 62a301a itself. The sink figure is the headroom testbench's ``sink_margin_trough`` (trough minus VDSAT, at least 50 mV), and the M5 figure is the lolift testbench's ``m5_margin_mean`` (LO-period mean VDS minus VDSAT, at most -50 mV).

.. list-table::
   :header-rows: 1

   * - run
     - conversion gain
     - supply current
     - IIP3
     - P1dB
     - sink trough
     - M5 mean
   * - 62a301a
     - -2.83 dB, fs_hot_low
     - 12.62 mA, ff_cold_high
     - -1.75 dBm, ss_cold_low
     - -5.96 dBm, ff_cold_high
     - 92.4 mV, ss_cold_low
     - -53.1 mV, ff_cold_high
   * - P
     - -3.04 dB, fs_hot_low
     - 12.34 mA, ff_cold_high
     - -1.67 dBm, ss_cold_low
     - -5.06 dBm, ff_cold_high
     - 118.7 mV, ss_cold_low
     - -73.4 mV, ff_cold_high
   * - Q
     - -2.79 dB, fs_hot_low
     - 12.41 mA, ff_cold_high
     - -2.00 dBm, ss_cold_low
     - not measured at fs_hot_low, -4.05 dBm at ff_cold_high
     - 145.3 mV, ss_cold_low
     - -82.7 mV, ff_cold_high
   * - R
     - -2.91 dB, fs_hot_low
     - 12.38 mA, ff_cold_high
     - -1.85 dBm, ss_cold_low
     - -4.52 dBm, ff_cold_high
     - 132.7 mV, ss_cold_low
     - -78.2 mV, ff_cold_high

At fs_hot_low the compression testbench of Q was still only 0.86 dB under its small-signal gain at 0 dBm, the top of its search, so it printed no p1db_dbm and the row counts as not measured. The same corner compresses at -0.53 dBm on 62a301a and at -0.08 dBm with R, so more output headroom at that corner runs the bench out of range. R also gives 776.95 MHz of IF bandwidth at ss_hot_low and -44.99 dBm for the worst of the 30 feedthrough samples (``signoff sim signoff/mixer_sky130.toml ifband --schematic`` and ``feedthrough --schematic --samples 30``).

P and R keep the gain, current, IIP3 and P1dB rows at the six locked corners and close the three misses with no new one in the sweep. Both move the sizer's IIP3 prediction away from the simulation. With a triode margin of 90 mV or more the predicted IIP3 at tt is +4.17 dBm (P), +4.29 dBm (Q) and +4.25 dBm (R), while the two-tone testbench gives -0.97, -0.93 and -0.72 dBm there, outside the 1.5 dB that ``cocmix sim`` allows. Until 62a301a the if_load_halved fault of signoff/mixer_sky130.toml was caught by that prediction. With R's budget and tests/faults/if_load_halved.patch applied to a copy of the tree, ``bin/cocmix size specs/sky130A.tcl`` predicts +4.16 dBm and exits 0, where 62a301a predicts -3.61 dBm and stops on the IIP3 line. Sizing with the budget of P and each triode margin and quad VGS-VT changed in turn (``::cocmix::size::design`` in a scratch script) gives these predictions:

.. list-table::
   :header-rows: 1

   * - triode margin
     - quad VGS-VT +16 mV
     - +20 mV
     - +25 mV
   * - 85 mV
     - +0.09 dBm
     - -1.01 dBm
     - -1.97 dBm
   * - 90 mV
     - +4.17 dBm
     - +2.31 dBm
     - +0.46 dBm
   * - 95 mV
     - +4.25 dBm
     - +2.56 dBm
     - +1.24 dBm

The sizer's quiescent VDS of M5 falls from 79 mV to 71 mV over these margins, while the simulated IIP3 at ss_cold_low of P, Q and R lies within 0.25 dB of that of 62a301a. The odd cubic of ``vi_polynomial`` is fitted to table values at 50 and 100 mV a gate, and with R its third-order term falls to a quarter of that of 62a301a (0.0069 against 0.0269 A/V^3) while the first-order term moves by 3 %, so the predicted intercept rises by 6 dB. R was adopted at b8b6b94, on top of the sink sizing of section Sweep misses on SG13G2, which narrows the SKY130 mirror against its sinks. The IIP3 and gain predictions at tt are listed as ``cocmix:prediction:sky130A:iip3_dbm`` and ``cocmix:prediction:sky130A:gain_db``, and the if_load_halved fault is caught again by the gain row, as before 8b8d8fc. The committed netlist gives these figures (``bin/cocmix sweep specs/sky130A.tcl -jobs 3`` at b8b6b94, ``signoff run signoff/mixer_sky130.toml`` at e7f304d, whose compression testbench steps up to +6 dBm because fs_hot_low now compresses at +0.04 dBm):

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - point
   * - quad threshold_high, threshold_low
     - +5.3 mV, +5.2 mV
     - ss, res low, 1.98 V, 125 C and ff, res high, 1.62 V, -40 C
   * - M5 triode_mean
     - +7.7 mV
     - sf, res high, 1.62 V, -40 C
   * - sink saturation_trough
     - +9.5 mV
     - fs, res high, 1.62 V, -40 C
   * - gain over the sweep
     - -2.84 to +8.36 dB
     - ss, res low, 1.62 V, 125 C and ff, res high, 1.98 V, -40 C
   * - current over the sweep
     - 13.72 mA
     - ss, res low, 1.98 V, -40 C
   * - gain, six corners
     - -2.79 dB
     - fs_hot_low
   * - IIP3, P1dB, six corners
     - -1.90 dBm, -4.30 dBm
     - ss_cold_low, ff_cold_high
   * - current, six corners
     - 12.94 mA
     - ff_cold_high
   * - IF bandwidth, feedthrough
     - 781.8 MHz, -44.85 dBm
     - ss_hot_low, tt sample 1


Two weaknesses remain in every attempt. The quad window keeps about 5 mV at each end, because the current of each switch still runs from 0.45 mA (ff, res high, 1.62 V, -40 C) to 0.78 mA (ss, res low, 1.98 V, 125 C) with R, and the finger width does not touch that spread. The VGS/R reference loses its loop gain at 1.62 V and -40 C, where RA rises to 1.58 V (ff, res high) and 1.61 V (fs, res high) against the 1.62 V supply and MP2 leaves saturation. On 62a301a MR1 then carries 2.2 uA at fs, res high (37.3 uA at 1.98 V), and at ff, res high, -40 C the current of M5 falls from 1.35 mA at 1.98 V to 1.11 mA at 1.62 V. A cure is a change of topology and is left to its own review.
