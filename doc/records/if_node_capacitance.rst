IF-node capacitance
===================

The IF bandwidth that ``cocmix size`` predicts is set by the pole of the core's IF nodes (IFCP, IFCN) and, far above it, by the pole of the follower outputs. Each IF node holds the drains of two quad switches, the IF ends of two load segments and the gate of a source follower whose drain sits on VDD. Until e850dde the sizer took the node capacitance as a budget per micrometre of quad width (drain_cap_per_um) plus the follower's Cgg from ft times (1 - follower gain) plus the wiring_cap line, and the node resistance as RD. This record gives what was measured and what the sizer now computes. The method is described in :doc:`../sizing` (Method, step poles) and the table columns in :doc:`../tables`.

Starting point
--------------

``bin/cocmix sim specs/KIT.tcl`` at 3d80b58, tt, 27 C, nominal supply. The prediction is compared with the transient of the IF bandwidth testbench (bw_mhz) within 15 %.

.. list-table::
   :header-rows: 1

   * - figure
     - sky130A
     - ihp-sg13g2
   * - predicted IF bandwidth
     - 1482 MHz
     - 1100 MHz
   * - bw_mhz, transient
     - 1009 MHz
     - 1034 MHz
   * - core_bw_mhz and path_bw_mhz, .ac with the LO frozen
     - 902 MHz, 892 MHz
     - 994 MHz, 985 MHz
   * - node capacitance behind the prediction
     - 255 fF
     - 700 fF

Node measured in .ac
--------------------

Copies of the run folder's ifpath deck of the runs above (not kept) were cut after the freezing operating point and read the node admittance, Y = 1/(v(xdut.ifcp) - v(xdut.ifcn)) for the 1 A differential test current, from 10 MHz to 1 GHz. C is Im(Y)/(2 pi f) and R is 1/Re(Y), a side. Both moved by less than 0.1 % over the range. "At rest" is the same deck without the freezing current, so both switches of each pair carry half the current.

.. list-table::
   :header-rows: 1

   * - state
     - sky130A C, R
     - ihp-sg13g2 C, R
   * - LO frozen (as ifpath)
     - 481.1 fF, 370.5 ohm
     - 803.7 fF, 201.0 ohm
   * - at rest
     - 467.8 fF, 339.6 ohm
     - 803.6 fF, 184.0 ohm

The old budget held about half the SKY130 node. The resistance also lies under RD (419.6 and 204.7 ohm), by the output conductance of the switches, which is larger at rest than with one switch of each pair off. As single poles the two states give 893 and 1002 MHz on SKY130 and 985 and 1076 MHz on SG13G2. The SKY130 transient (1009 MHz) lies at the figure at rest and the SG13G2 one (1034 MHz) between the two.

Choice of measurement
---------------------

Own decks at tt and 27 C (not kept) compared the model's operating-point values with an .ac of three copies of one device, each with one terminal driven at 100 MHz. On SKY130 (sky130_fd_pr__nfet_01v8, 10/0.15 um, VGS 0.75 V, VDS 0.6 V, VSB 0.1 V) the BSIM4 values must be summed with the overlap (cgdo, cgso) and junction (capbd, capbs) figures, and even then they differ from what the simulator stamps:

.. list-table::
   :header-rows: 1

   * - figure
     - operating-point sum
     - .ac
   * - Cgg, cgg + cgdo + cgso
     - 11.98 fF
     - 11.94 fF
   * - Cgd, cgd + cgdo
     - 2.479 fF
     - 2.450 fF
   * - Cgs, -cgs + cgso
     - 7.333 fF
     - 7.293 fF
   * - Cdd, cdd + cgdo + capbd
     - 3.993 fF
     - 3.994 fF
   * - Css, css + cgso + capbs
     - 8.344 fF
     - 8.200 fF

The tables therefore hold the .ac figures, which need no model-specific sums. On SG13G2 the same .ac of sg13_lv_nmos at L = 0.13 um, VDS 0.9 V and VGS 0.45 V gave a per-um capacitance that depends on the finger count:

.. list-table::
   :header-rows: 1

   * - device
     - Cgd
     - Cdd
   * - 10 um, 1 finger
     - 0.575 fF/um
     - 0.886 fF/um
   * - 10 um, 2 fingers
     - 0.476 fF/um
     - 0.650 fF/um
   * - 70.08 um, 12 fingers (the quad)
     - 0.392 fF/um
     - 0.566 fF/um
   * - 700.8 um, 120 fingers
     - 0.377 fF/um
     - 0.551 fF/um

A 10 um device in one finger, as the operating-point tables use, would have put the SG13G2 follower's Cgd about 1.5 times too high, so the capacitance copies have 20 fingers of 10 um. On SKY130 the operating-point capacitances of a 49.44 um device in 12 fingers lay within 2 % of the 10 um device per um.

Parts from the tables
---------------------

``bin/cocmix size specs/KIT.tcl`` at e850dde, design dict keys if_cap_quad, if_cap_load, if_cap_follower, if_cap_wiring, if_cap, if_resistance, output_cap and output_resistance. The follower figures are those of ``::cocmix::tables::device_caps`` at its own output (0.428 V and 0.563 V).

.. list-table::
   :header-rows: 1

   * - part
     - sky130A
     - ihp-sg13g2
   * - two switch drains, cdd
     - 37.5 fF
     - 77.8 fF
   * - two load ends
     - 2.5 fF
     - 8.1 fF
   * - follower Cgg, Cgs, Cgd
     - 698.1, 410.7, 148.8 fF
     - 1164.3, 655.4, 437.5 fF
   * - follower input, Cgg - gain x Cgs
     - 437.4 fF (gain 0.635)
     - 738.3 fF (gain 0.65)
   * - wiring_cap line
     - 50 fF
     - 50 fF
   * - IF node in all
     - 527.4 fF
     - 874.3 fF
   * - RD beside two switch output conductances
     - 320.9 ohm
     - 184.4 ohm
   * - IF pole
     - 940.5 MHz
     - 987.2 MHz
   * - output node, follower css and sink cdd, behind
     - 1066 fF, 12.5 ohm
     - 1255 fF, 11.6 ohm
   * - output pole
     - 11.93 GHz
     - 10.92 GHz

The follower dominates. On SKY130 its gate-drain capacitance (149 fF, nearly all overlap at 0.24 fF/um) and its gate-body capacitance (139 fF near threshold) were missing from the budget, and ngspice's operating-point cgd and cgs of BSIM4 hold no overlap, so an ft-based Cgg misses them too. The switch drains (0.38 fF/um of overlap and gate-edge junction on SKY130) come to less than the 0.6 fF/um of the old budget.

tests/size.test builds the IF node of the shipped sizes alone (gilbert_core at rest with ideal gate bias, the IF nodes driven differentially at the sized IF DC, the followers on ideal sinks into 50 ohm a side) and holds it to the sizer within 5 %. At e850dde it read:

.. list-table::
   :header-rows: 1

   * - figure
     - sky130A sizer, .ac
     - ihp-sg13g2 sizer, .ac
   * - IF node less the wiring line
     - 477.4 fF, 466.0 fF
     - 824.3 fF, 796.0 fF
   * - node resistance
     - 320.9 ohm, 334.3 ohm
     - 184.4 ohm, 184.4 ohm

The SKY130 resistance lies 4.0 % low because the switch sits at a VDS of 1.09 V between the grid points 0.9 and 1.2 V, where the table's gds/ID reads high (:doc:`../tables`).

Attempts
--------

Attempt 1 takes the node capacitance from the tables with RD alone as the node resistance, computed from the design dict of e850dde. Attempt 2 adds the switches' output conductance and is the committed sizer. The simulated figure is bw_mhz of ``bin/cocmix sim specs/KIT.tcl`` at 382407f, unchanged from 3d80b58 because the netlists did not change. The difference is that of sim.csv, (simulated - predicted) / predicted.

.. list-table::
   :header-rows: 1

   * - attempt
     - sky130A predicted
     - difference
     - ihp-sg13g2 predicted
     - difference
   * - budget of 3d80b58
     - 1482 MHz
     - -31.9 %, miss
     - 1100 MHz
     - -6.0 %
   * - 1, table capacitances, RD alone
     - 716.7 MHz
     - +40.8 %, miss
     - 883.5 MHz
     - +17.0 %, miss
   * - 2, with the switches' output conductance
     - 934.8 MHz
     - +7.96 %
     - 979.3 MHz
     - +5.59 %

Both kits are met with attempt 2, so no third attempt was made. The prediction stays under the simulation for two reasons. The wiring_cap line (50 fF) stands for the drawn layout and has no counterpart in the schematic. Without it the prediction reads 1031 MHz and 1038 MHz (-2.2 % and -0.4 %). The node is also taken at rest, where the switches' output conductance is that of the crossover, while the LO holds one switch of each pair off for most of the period.

The output pole lowers the bandwidth by 0.6 % (sky130A) and 0.8 % (ihp-sg13g2). The SKY130 .ac of the IF path at the load (892 MHz) lies 1 % under that at the core (902 MHz).

Prediction study
----------------

The prediction study of :doc:`../sizing` (section Prediction study) was run at 382407f with ``taskset -c 0-2 tclsh tools/prediction_study.tcl -out build/study/KIT.rst specs/KIT.tcl tests/cases/study_PREFIX_*.tcl``, the SG13G2 one on a working tree whose only changes were to documents. Its bandwidth column is given there.

.. list-table::
   :header-rows: 1

   * - kit
     - specs simulated
     - bandwidth met
     - simulated over predicted
   * - sky130A
     - 13
     - 13
     - +5.3 to +9.1 %
   * - ihp-sg13g2
     - 14
     - 14
     - +5.0 to +7.8 %

Cost
----

The capacitance runs add one ngspice run a length and corner, with 3 copies of the device at every VGS point and one .ac run at every VSB and VDS. ``taskset -c 0-2 make`` from empty tables at e850dde built the tables in 16.6 s (sky130A) and 21.8 s (ihp-sg13g2) with three runs at once, against 4.7 s for sky130A at 3d80b58. Writing only the read currents (``save``) halved the run time of a capacitance deck. A deck that held every VDS point at once, 1089 devices, took 22 s alone, because the subcircuit expansion grows faster than the device count.
