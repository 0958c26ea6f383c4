Sizing
======

``bin/cocmix size SPEC`` sizes gilbert_mixer from the specification, the kit's budget (the ``budget`` dict of kits/KIT/kit.tcl) and the device and resistor tables. It writes build/KIT/sizes.tcl, which holds the instance sizes and every intermediate figure of the design, and prints the predicted figures. ``bin/cocmix netlist SPEC`` fills the topology of cocmix/netlist.tcl with those sizes and writes design/KIT/gilbert_mixer.spice. ``bin/cocmix benches SPEC`` writes the testbenches of the kit, and ``bin/cocmix sim SPEC`` runs the conversion testbench and the region check at tt on the schematic. The same Tcl code sizes both kits.

Method
------

Every device figure is read from the tables at tt and 27 C. Nothing uses square-law constants.

1. The follower width is the narrowest that gives the budget's follower gain into 50 ohm, gm RL / (1 + (gm + gmb) RL), with RL the 50 ohm in parallel with the follower's and the sink's output conductance. gmb is the difference quotient of the drain current across VSB in the table.
2. The V-I pair is biased at the budget's overdrive, and its quiescent VDS is placed at VDSAT minus the triode margin minus the predicted LO lift.
3. The LO lift and the switching factor come from one model of the switch pair. At 64 phases of the terminated LO, the common source is solved so that the two switch currents add up to the current of the triode V-I device at that VDS. The LO-period mean and peak of the common source give the lift, the mean of the current gives the LO-applied core current, and the fundamental of (I1 - I2)/(I1 + I2), against that of a square wave, gives the switching factor.
4. The quad width puts each switch at the budget's VGS - VT with half the V-I current.
5. gm of the V-I pair is taken at the LO-period mean VDS. Part of its RF current is lost in the V-I device's own drain conductance and the capacitance of the common source, so the share that reaches the conducting switch is (gm + gmb of the switch) / |gm + gmb + gds of the V-I device + jwC|. RD follows from the budget's core gain, (2/pi) x switching factor x share x gm x RD.
6. The gate divider at the RF frequency (50 ohm, 1 nH, the V-I gate capacitance from ft and the 10 kohm bias resistor) and the follower gain give the conversion gain, 20 log10(2 x follower gain x core gain x divider).
7. The sinks are sized for the budget's VDSAT, the sink mirror for twice the reference current, and the replicas from the V-I and switch current densities. RREF is VGS(MR1)/IREF.
8. IIP3 is the amplitude at which the first and third orders of the V-I current meet, with the common source moved by the switch pair. P1dB is the lower of IIP3 - 9.6 dB and the input at which the IF swing reaches the sink VDSAT at the lowest supply with the ss, -40 C tables.
9. The IF pole uses RD with the quad drains, the follower's gate capacitance times (1 - follower gain) and a wiring estimate. The follower output pole uses the sinks' drain capacitance.

A budget that cannot be met (a quiescent VDS under zero after the lift, a sink VDSAT that no VGS reaches, a resistor shorter than the kit allows, a bias past a table) stops the sizer with the budget line and the corner, and no file is written.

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
   * - triode margin (rule plus 10 mV)
     - 60 mV
     - 60 mV
   * - quad L, VGS - VT
     - 0.15 um, +25 mV
     - 0.13 um, +25 mV
   * - core gain
     - 1.35
     - 0.9
   * - follower L, current, gain
     - 0.15 um, 3.5 mA, 0.62
     - 0.15 um, 3.5 mA, 0.65
   * - sink L, VDSAT
     - 0.3 um, 0.10 V
     - 0.3 um, 0.16 V
   * - reference current
     - 50 uA
     - 50 uA

The SG13G2 sink VDSAT is 0.16 V because the PSP model's vdss does not fall below about 0.12 V even in weak inversion, so a 0.10 V target asks for a sink of 3000 um.

Predicted against simulated
---------------------------

From ``bin/cocmix sim`` (conversion testbench and region check at tt on the schematic, run by ``make test``). Gain must agree within 1.5 dB and current within 15 %. The IIP3, P1dB and IF bandwidth predictions have no testbench to compare with yet.

.. list-table::
   :header-rows: 1

   * - figure
     - sky130A predicted
     - sky130A simulated
     - ihp-sg13g2 predicted
     - ihp-sg13g2 simulated
   * - conversion gain
     - 4.64 dB
     - 3.49 dB
     - 1.42 dB
     - 2.18 dB
   * - supply current
     - 9.48 mA
     - 9.73 mA
     - 9.63 mA
     - 10.51 mA
   * - IIP3
     - 5.0 dBm
     - not simulated
     - -2.6 dBm
     - not simulated
   * - P1dB
     - -7.3 dBm
     - not simulated
     - -12.2 dBm
     - not simulated
   * - IF bandwidth
     - 1690 MHz
     - not simulated
     - 1140 MHz
     - not simulated

The region check at tt passes on both kits. Its worst margin is +22.4 mV for the triode rule of XM5 on SKY130 and +32.1 mV for the same rule on SG13G2. M5 sits at these drain voltages:

.. list-table::
   :header-rows: 1

   * - kit
     - VDS quiescent
     - VDSAT
     - VDS mean over the LO period
     - VDS peak
   * - sky130A
     - 0.106 V
     - 0.209 V
     - 0.136 V
     - 0.166 V
   * - ihp-sg13g2
     - 0.114 V
     - 0.242 V
     - 0.159 V
     - 0.199 V

The sizer's LO lift agrees with a 20 ns transient of gilbert_core alone with ideal bias to 4 mV (tests/size.test).

Corners on the schematic
------------------------

From ``signoff sim CONFIG conversion --corner CORNER --schematic`` and the headroom testbench on the generated netlists. The last figure of each cell is the IF trough at an RF input of -12 dBm less the sink's model VDSAT, against +50 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - sky130A gain, current, trough margin
     - ihp-sg13g2 gain, current, trough margin
   * - tt
     - 3.49 dB, 9.73 mA, +191 mV
     - 2.18 dB, 10.51 mA, +217 mV
   * - ss_hot_low
     - 1.47 dB, 7.41 mA, +99 mV
     - 3.15 dB, 8.99 mA, -1 mV
   * - ss_cold_low
     - 2.46 dB, 9.39 mA, +80 mV
     - -0.70 dB, 11.10 mA, +116 mV
   * - ff_cold_high
     - 7.24 dB, 12.35 mA, +275 mV
     - -0.23 dB, 12.71 mA, +422 mV
   * - sf_hot_low
     - -0.27 dB, 9.26 mA, +222 mV
     - 1.31 dB, 13.44 mA, -39 mV
   * - fs_hot_low
     - -1.37 dB, 9.53 mA, +124 mV
     - 1.42 dB, 13.24 mA, +32 mV

The SG13G2 output stack is the tight one. With the first budget (follower gain 0.55, core gain 1.0, follower 192 um) the IF outputs sat at 0.13 V at sf_hot_low, the sinks left saturation and the gain fell to -2.36 dB there, with trough margins of -129, -20, -168 and -127 mV at ss_hot_low, ss_cold_low, sf_hot_low and fs_hot_low. Three budgets were tried with the same sizer:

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

A wider follower lowers its VGS and raises the outputs, and it also raises the gain where the sinks had left saturation. Attempt C needs an 854 um follower and still misses the sink rule at three corners (``cocmix:regions:sink_trough``). A scratch run of the first budget at sf_hot_low gave -2.36 dB at -30 dBm, -2.60 dB at -12 dBm and -2.91 dB at -9 dBm, so even there the gain had not compressed by 1 dB at the P1dB limit. The compression testbench will give the point itself.
