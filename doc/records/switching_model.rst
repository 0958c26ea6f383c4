Switching model of the quad
===========================

This record gives the runs behind the conversion model of the sizer (Sizing, section Method, step transconductance). The runs were made on scratch copies of the shipped SKY130 netlist and testbenches at 3d80b58, with ngspice at tt and 27 C and the hsa compatibility mode. The copies are not committed. Each copy is described well enough to be made again.

Derivation
----------

The RF signal is small against the LO, so at each LO phase the core is linearised at its large-signal operating point, and the resulting gains vary with the LO phase only. For one switch pair on the tail node t, with the drains held at AC ground and the gates at the LO, the switch currents change by -Yk vt (Yk = gm + gmb + gds of switch k) and the V-I device draws gm vg + gds vt from the node. With C the capacitance of the node, Kirchhoff's law at t gives vt = -gm vg / (Y1 + Y2 + gds + jwC), so the difference of the two drain currents is

    i1 - i2 = gm vg (Y1 - Y2) / (Y1 + Y2 + gds + jwC)

With vg at the RF and a periodic gain g(theta) = gm (Y1 - Y2) / abs(Y1 + Y2 + gds + jwC) over the LO phase theta, the component at RF minus LO is half the LO fundamental of g. The second pair carries the opposite RF and the opposite LO, so the differential IF current per differential gate volt is the same figure. The magnitude of the denominator is taken because C changes the conversion by a few percent only.

The drains are not held still. An IF voltage +v/2 on one output and -v/2 on the other drives current through the two switches on each output, one from each pair. For switch 1 of a pair, with the other switch on the opposite output, the tail moves by vt = (gds1 - gds2) v/2 / (Y1 + Y2 + gds), and the current into the drain is gds1 v/2 - Y1 vt. The sum over the two switches of one output, per v/2 and averaged over the LO period, is the quad's output conductance g_out, which lies beside RD, so the core gain is conversion x RD / (1 + RD g_out). A single switch with its pair off on a tail of resistance R reduces to the cascode's gds / (1 + (gm + gds) R) (tests/size.test, case size-conversion-5).

Decomposition of the simulated gain
-----------------------------------

The conversion testbench of ``cocmix sim specs/sky130A.tcl`` was copied with zero-volt sources put in series with the V-I drains, the quad sources and the quad drains of gilbert_core, and with the LO power of the deck changed. The figures are Fourier components over the 10 ns window of the deck: the RF current into the quad sources at 2.4 GHz and the IF current out of the quad drains at 100 MHz, both differential and per volt of differential RF at the gates, and the LO-period mean of the quad's common source. The netlist is the shipped one, not re-sized for each LO level.

.. list-table::
   :header-rows: 1

   * - LO
     - RF current into the quad, per gate volt
     - IF current per gate volt
     - IF over RF current
     - common source, mean
     - conversion gain
   * - -6 dBm
     - 3.38 mS
     - 1.41 mS
     - 0.416
     - 84.3 mV
     - -2.12 dB
   * - -4 dBm
     - 3.65 mS
     - 1.80 mS
     - 0.494
     - 90.7 mV
     - -0.01 dB
   * - -1.9 dBm
     - 4.10 mS
     - 2.32 mS
     - 0.566
     - 100.5 mV
     - 2.14 dB
   * - 0 dBm
     - 4.73 mS
     - 2.92 mS
     - 0.617
     - 113.0 mV
     - 4.08 dB
   * - +2 dBm
     - 5.74 mS
     - 3.78 mS
     - 0.658
     - 131.1 mV
     - 6.24 dB

The gate divider (1.027), the load seen by the IF current (416.8 ohm against RD of 419.6 ohm) and the follower gain (0.645) agree with the sizer within 1.5 %. The error of the earlier model lay in the core. With the RF at 0.5 GHz and the LO at 0.4 GHz the IF over RF current was 0.604 at -1.9 dBm and 0.437 at -6 dBm, so the loss is not set by capacitance.

Three further copies located the loss:

* The switch pair alone (XM1 and XM2 of the netlist, drains on ideal 1.16 V sources, a 1.5 mA tail current source with 20 uA of RF) converted 0.568 of the RF current at -1.9 dBm and 0.450 at -6 dBm, at 2.4 GHz and at 0.5 GHz alike. The small-signal split of the current between the two switches, (gm1 - gm2)/(gm1 + gm2) with gm and gmb read at each phase from the tables of drawn fingers of 4.12 um, gives 0.570 and 0.452. The large-signal ratio (I1 - I2)/(I1 + I2) of the earlier model gives 0.594 and 0.516.
* The pair on XM5 (drains on ideal sources, 10 mV of RF on the V-I gate) converted 2.75 mS at -1.9 dBm and 1.66 mS at -6 dBm. The same small-signal model over 64 LO phases, with the V-I device's gm and gds at the common source of each phase, gives 2.76 and 1.63 mS.
* gilbert_core with its RD loads converted 2.32 mS, as in the whole block, and 2.76 mS with its drains on ideal sources. Ideal 419.6 ohm resistors in place of the poly loads gave 2.32 mS as well. The IF voltage on the drains drives current back through the quad's output conductance, which is about 2.4 kohm a side in parallel with RD.

The tables are swept at a finger of 10 um. A finger of 4.12 um at L = 0.15 um carries 0.61 to 0.85 of the current density of the 10 um device between VGS of 0.7 and 0.9 V, and the replicas of 1.48 and 4.49 um set VB_RF and VB_LO 21 and 13 mV over the sizer's values (an operating point of the conversion testbench gives 0.942 and 0.837 V). Read at the drawn fingers and at the replicas' bias, the model with the output conductance gives 2.39 mS against 2.32 mS at -1.9 dBm and 1.37 mS against 1.41 mS at -6 dBm. Read from the 10 um tables at the sizer's own bias it gives 2.46 and 1.37 mS, so the sizer keeps its tables and the drawn fingers are left for the bias redesign.

Attempts
--------

Each attempt was held against the decomposition above, on the shipped netlist, with the IF current per gate volt that reaches RD.

.. list-table::
   :header-rows: 1

   * - attempt
     - -6 dBm
     - -1.9 dBm
     - +2 dBm
   * - simulated
     - 1.41 mS
     - 2.32 mS
     - 3.78 mS
   * - large-signal commutation, share and gm at the LO-period mean (the earlier sizer)
     - 1.64 mS
     - 2.60 mS
     - 3.99 mS
   * - small-signal split over the LO period, drains on ideal sources
     - 1.66 mS
     - 2.86 mS
     - 4.85 mS
   * - as above, with the quad's output conductance beside RD (adopted, 00b8e7f)
     - 1.37 mS
     - 2.46 mS
     - 4.28 mS

On the trial spec tests/cases/study_sky130_lo_m6dbm.tcl, which the sizer sizes with a narrower V-I pair and a longer RD for the weak LO, the earlier model predicted 3.15 dB and the testbench gave 0.23 dB. The adopted model predicts the net IF current of that netlist within 0.12 dB (1.43 against 1.41 mS).

The classical estimate of the switching loss takes the pair as fully steered outside a window of differential LO voltage Vx = 2/(gm/ID) around each crossing, so that a fraction Vx/(pi A) of the period is spent in transition for a differential LO amplitude A, and the fundamental falls by sin(x)/x with x = Vx/A. With gm/ID of 12.9 /V at the quad's quiescent bias (the 10 um table at tt) and A = 0.356 V, the window is 155 mV, the transition takes 0.14 of the period and the loss is 0.28 dB, against 0.99 dB that the pair alone shows. The window assumes that the split is linear in the LO voltage and saturates at its edge, while near threshold the split follows the ratio of the two gm, which leaves the fully steered state slowly. The sizer therefore integrates the split over the period and reports the fraction of the period in which one switch takes at least 90 % of the RF current (``steered_fraction``, 0.47 at the shipped LO on SKY130).
