Region check
============

Every NMOS device of gilbert_mixer has an intended region of operation, and the region check holds each one to it with the model's own VT and VDSAT. ``::cocmix::regions::run KIT SIZES SPEC NETLIST FOLDER`` writes a testbench for the block, runs it with ngspice at tt, the nominal supply and the typical temperature of the specification (27 C, or the end of its range nearest to 27 C), and returns the verdict of ``::cocmix::regions::judge``. ``cocmix sim`` runs the check at the typical point, and ``cocmix sweep`` at every process, resistor, supply and temperature point (:doc:`sweep`). ``bin/cocmix sim`` calls it on the netlist that it writes from the sizes. Its run folder is regions/ inside the spec's run folder of ``cocmix sim``, build/sim/KIT/PATH-DIGEST/regions/. Its .spiceinit sets one model thread and adds the kit's spiceinit lines (:doc:`tables`). Adding them on SKY130 moved the worst margin only from +22.4 to +22.3 mV.

Testbench
---------

``::cocmix::regions::deck KIT SIZES SPEC`` writes the testbench from the topology in cocmix/netlist.tcl and the device names of the sizes, so repeated instances (NAMEA, NAMEB) are probed as the netlist writer names them. The sources, bond wires, load and simulator options come from the same builders as the conversion testbench (cocmix/benches.tcl), so the two cannot drift apart. The testbench holds no models, no netlist and no supply value. It instantiates ``gilbert_mixer`` as xdut and uses ``{vdd}`` for the supply, as the sign-off testbenches do. The run adds the kit's tt model lines, the temperature, ``.param vdd=`` and an ``.include`` of the netlist after the title line.

.. list-table::
   :header-rows: 1

   * - pins
     - connection
   * - VDD, VSS
     - ``{vdd}`` and ground through 1 nH bond wires
   * - RFP, RFN
     - 100 ohm differential source (50 ohm a side, in antiphase) at rf_hz, ideal DC blocks and 1 nH bond wires, at rest (``rf_on = 0``) in the first transient and at the p1db min of the specification in the second
   * - LOP, LON
     - the same source at lo_hz and lo_dbm in both transients
   * - IFP, IFN
     - 1 nH bond wires into 100 ohm

The testbench runs an operating point and two transients over two windows of the conversion testbench (20 ns for the shipped specifications), with a maximum step of 5 ps, reltol 1e-4, gear integration and an abstol of 0.1 nA. The RF is turned on between them with ``alterparam rf_on = 1`` followed by ``reset``, which re-evaluates the source amplitude. VGS and VDS are node voltages on the chip side of the bond wires, so the VSS bond wire is not counted in VDS. VT and VDSAT are read through the ``nmos_vth`` and ``nmos_vdsat`` probes of kits/KIT/kit.tcl, in which ``{instance}`` stands for the device path (xdut.xcore.xm5, xdut.xm7).

.. list-table::
   :header-rows: 1

   * - figure
     - analysis
     - devices
   * - NAME_vgs, NAME_vds, NAME_vth, NAME_vdsat
     - operating point
     - every probed device
   * - NAME_vds_mean, NAME_vds_peak
     - first transient, mean and maximum of VDS over the last LO period
     - V-I pair (M5, M6) and the stacked V-I replica (M14)
   * - NAME_vds_trough
     - second transient, minimum of VDS over the second window
     - follower sinks (M10, M11)

NAME is the instance name in lower case (xm5). Each figure is printed as a ``name = value`` line and read with ``::cocmix::figures::parse_print``.

Rules
-----

A device is probed when it is an NMOS device (kind nmos) of one of the roles below. The reference, start-up and decoupling devices are not judged.

.. list-table::
   :header-rows: 1

   * - role
     - devices
     - rule
     - condition
   * - quad
     - M1 to M4
     - threshold_low, threshold_high, saturation
     - -50 mV <= VGS-VT <= +100 mV, and VDS >= VDSAT + 50 mV
   * - vi
     - M5, M6
     - triode_mean
     - LO-period mean of VDS <= VDSAT - 50 mV (the peak is reported only)
   * - follower
     - M7, M8
     - saturation
     - VDS >= VDSAT + 50 mV
   * - sink
     - M10, M11
     - saturation, saturation_trough
     - VDS >= VDSAT + 50 mV at the operating point and at the trough
   * - sink_mirror
     - M9
     - saturation
     - VDS >= VDSAT + 50 mV
   * - replica_vi_diode
     - M12
     - saturation
     - VDS >= VDSAT + 50 mV
   * - replica_switch
     - M13
     - saturation
     - VDS >= VDSAT + 50 mV
   * - replica_vi
     - M14
     - triode
     - VDS <= VDSAT - 50 mV at the operating point

VDSAT is always the operating-point value. Each rule has a margin in V, signed so that a negative margin is a miss. The check passes when no margin is negative, and the worst rule is the one with the least margin over all devices.

Verdict
-------

.. list-table::
   :header-rows: 1

   * - key
     - content
   * - pass
     - 1 when every rule of every device is met, otherwise 0
   * - devices
     - for each instance name: role, pass, rules (each rule with its margin and pass) and figures (the values that were judged, the LO-period peak included)
   * - worst
     - device, rule and margin of the least margin

The judge raises an error, and never passes, when a figure is missing, when a value is not a finite number, or when a device of the sizes has no figures. A run fails when ngspice does not reach the last echo of the testbench or logs an error.

tests/regions.test moves each limit 1 mV to either side, checks the choice of the worst rule with the margins of two devices swapped, and compares the quiescent VDS of M5 from the testbench with the TP node voltage of an operating point of its own.

Operating point
---------------

The region check judges the NMOS devices of the signal path, so a bias branch that carries the wrong current can pass it. ``cocmix sim`` therefore also runs an operating point of gilbert_mixer at the same tt point, with both sources at rest (``rf_amp``, ``lo_amp`` and ``rf_on`` set to 0), and writes oppoint.tsv into the spec's run folder, beside sim.csv. The testbench is ``::cocmix::oppoint::deck KIT SIZES SPEC`` and runs in oppoint/. It is built from the same sources, bond wires and load as the region testbench. Each MOS device of gilbert_core and gilbert_mixer (NMOS, PMOS and the long start-up PMOS) is printed as one line ``oppoint NAME ID VGS VDS VDSAT``. The current and VDSAT are read through the ``mos_current`` and ``mos_vdsat`` probes of kits/KIT/kit.tcl, in which ``{model}`` stands for the model of the device's netlist line (BSIM4 ``id`` and ``vdsat`` on SKY130, PSP ``ids`` and ``vdss`` on SG13G2).

.. list-table::
   :header-rows: 1

   * - column
     - content
   * - device, cell, type
     - instance name, the cell that holds it, and its kind in the netlist writer (nmos, pmos, pmos_long)
   * - current_ua
     - magnitude of the drain current
   * - vgs_v, vds_v
     - node voltages on the chip side of the bond wires, VSG and VSD for a PMOS device
   * - vdsat_v
     - magnitude of the model's VDSAT
   * - intended_ua, deviation_percent, verdict
     - for a bias branch, the current that the sizes intend, the deviation from it, and met or miss; a dash for the other devices

The intended currents come from the reference current of the kit's budget (50 uA on both kits), the sizes and the sizer's predicted sink current. Each PMOS unit carries the reference scaled by its W/L against XMP1, and the NMOS device of each branch carries what its PMOS feeds it.

.. list-table::
   :header-rows: 1

   * - branch
     - intended current
   * - XMP1, XMR2
     - the reference current
   * - XMP2, XMP3A, XMP3B, XMP4, XMP5
     - the reference times W/L of the unit over W/L of XMP1
   * - XMR1
     - the current of XMP2
   * - XM9
     - the sum of the XMP3 units
   * - XM12
     - the current of XMP4
   * - XM13, XM14
     - the current of XMP5
   * - XM10, XM11
     - ``sink_current`` of the sizes, the follower current at the predicted output DC

A branch misses when its current lies more than the ``tolerance`` of cocmix/oppoint.tcl (15 %) from the intended one. ``::cocmix::oppoint::judge`` is a pure procedure of the intended currents, the parsed figures and the tolerance. It fails, and never passes, when a branch has no figure or a figure is not a number, and the parser fails on a missing, repeated, garbled or short device line. ``cocmix sim`` prints one line with the worst branch and one line for each miss. A miss needs a row ``cocmix:oppoint:KIT:DEVICE`` in signoff/pending that names the spec by path and digest, as the region rows do, and a listed row whose branch is met fails the run as well.

The shipped designs were run by ``bin/cocmix sim specs/sky130A.tcl`` and ``bin/cocmix sim specs/ihp-sg13g2.tcl`` at f950625, on the netlists of design/KIT/.

.. list-table::
   :header-rows: 1

   * - kit
     - worst branch within the bar
     - branches that miss
   * - SKY130
     - XMP1 and XMR2 at 47.1 uA, -5.7 %
     - XMP2 and XMR1 at 30.9 uA, -38.2 %
   * - SG13G2
     - XM10 and XM11 at 3443 uA, +7.6 %
     - none

On SKY130 the reference mirror XMP2 is in triode already at tt. RA sits at VGS(XMR2) + VRB = 1.642 V, which leaves XMP2 a VSD of 0.154 V against its VDSAT of 0.288 V, so the sense device XMR1 carries 30.9 uA instead of the 50 uA for which XRREF was sized. Both rows stand in signoff/pending. A halved unit of XMP3 moves XM9 by -26.0 % and the sinks by -22.7 %, so the 15 % bar keeps 7.4 % over the widest shipped deviation within it and 7.7 % under the smallest that a halved unit gives.

tests/oppoint.test moves a branch 0.1 % to either side of the bar in both senses, swaps the order of two branches with unequal deviations, and fails a missing, garbled, short or repeated device line. It runs the check on both shipped netlists and compares the XMP1 current of the SKY130 table with a direct operating point of one lvt PMOS at the same VSG and VSD (47.141 uA in both).
