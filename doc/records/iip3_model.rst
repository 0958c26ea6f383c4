IIP3 model attempts
===================

The sizer's third-order term was rebuilt so that the predicted IIP3 meets the two-tone testbench within 1.5 dB on both shipped specs and moves by no more than 0.5 dB when the typical point moves by 3.5 C. The method that was kept is given in :doc:`../sizing`, section Method. Every figure below is at tt and the nominal supply.

Starting point
--------------

``bin/cocmix size SPEC`` and ``bin/cocmix sim SPEC`` at 3d80b58, the odd cubic of the V-I current at 50 and 100 mV a gate with the LO at its mid point:

.. list-table::
   :header-rows: 1

   * - spec
     - predicted IIP3
     - simulated IIP3
   * - specs/sky130A.tcl
     - 4.25 dBm
     - -0.81 dBm
   * - tests/cases/spec_warm_range.tcl (30.5 C)
     - 5.48 dBm
     -
   * - specs/ihp-sg13g2.tcl
     - -1.69 dBm
     - -1.61 dBm

Which mechanism sets IIP3
-------------------------

Plain ngspice runs (one thread, ``taskset -c N ngspice -b deck.sp``) of copies of the two-tone deck that ``bin/cocmix sim`` wrote at 3d80b58, on copies of the committed netlist with a 0 V source in each quad and V-I drain. The copies are not committed. Only the -30 dBm run was kept, and each figure is read over the same 40 ns window as in the testbench. The frozen runs replace each LO source by a step to its amplitude times sin(phi) at 1 ns (sin(phi) = 0, 0.25, 0.5, 0.75, 1), which the 1 uF blocks hold over the run, and the quad current at the RF tones gives c1(phi) and c3(phi), combined at the LO fundamental. The held runs tie each V-I drain to VSS through a DC source at the mean common source of the running mixer. Figures are the intercept over the tone at the gate, half the IM3 suppression at the lower product, in dB:

.. list-table::
   :header-rows: 1

   * - quantity
     - sky130A
     - ihp-sg13g2
   * - IF load of the running mixer
     - 29.62
     - 28.61
   * - quad IF current of the running mixer
     - 29.77
     - 28.85
   * - V-I current at RF in the running mixer
     - 30.50
     - 29.44
   * - V-I pair alone, drains held at 0.1006 V / 0.1528 V
     - 38.06
     - 34.07
   * - quad current with the LO frozen, at the LO fundamental
     - 30.21
     - 28.89

The V-I pair with its drains held is 8.4 dB (SKY130) and 5.5 dB (SG13G2) more linear than the mixer, and the output stage adds 0.15 to 0.25 dB. The frozen LO reproduces the running mixer within 0.6 dB, so a quasi-static model over the LO period holds. The third order comes from the triode device with its drain moved by the switch pair, by the RF current through the switch's input resistance and by the LO. The sign differs between the kits: the conversion expands on SKY130 (c3 of the sign of c1) and compresses on SG13G2. At the LO mid point the frozen runs give abs(c3/c1) at 0.63 (SKY130) and 0.54 (SG13G2) of the LO-fundamental value, which a mid-point model cannot see.

A DC sweep of the SKY130 V-I device as netlisted (w = 87.36 um, nf = 24, L = 0.3 um, VDS 0.1 V, VGS in 5 mV steps) gives a third-order over first-order coefficient of -1.36 /V^2 (per volt of one gate, squared) at VB_RF (0.921 V), falling from -1.91 at 0.90 V to -0.82 at 0.95 V. The held pair at 2.4 GHz gives -0.99 /V^2.

Attempt 1
---------

LO-period conversion (16 phases of half the period) with smooth stand-ins, on a working tree of 3d80b58 (script of the runs not kept): the V-I current as VDS times a polynomial, cubic in VGS over VB_RF plus and minus 0.2 V and quadratic in VDS up to 0.2 V, fitted to the tabled current alone, and the switch's log current as a quartic in VGS over the LO swing plus 0.2 V. The intercept depended on the span of the odd fit:

.. list-table::
   :header-rows: 1

   * - span a gate
     - 20 mV
     - 29 mV
     - 60 mV
     - 100 mV
   * - sky130A, dBm
     - 2.18
     - 2.21
     - 2.44
     - 3.21
   * - ihp-sg13g2, dBm
     - -3.00
     - -7.10
     - -5.46
     - -3.20

The triode fit put c3/c1 at a held 0.1 V of VDS at -2.3 /V^2 on SKY130, 1.7 times the DC sweep, and the SG13G2 switch fit missed its table by up to 9 %. On SG13G2 the switch VDS also crosses the tabled 0.9 V over the LO period, where the blend between the VDS curves has a kink.

Attempt 2
---------

The triode fit weighted by exp(-(dVGS / 0.1 V)^2) about VB_RF and fitted to the tabled gm and gds as well as the current, of degree 5 in VGS, still up to 0.2 V of VDS. At a held 0.1 V it gives -1.41 /V^2 on SKY130, against -1.36 from the DC sweep. The SKY130 prediction moved to 0.33 dBm. On SG13G2 the common source at the LO peak reached the top of the fitted VDS range (0.2 V), where the bisection stops, and the fit was void.

Attempt 3
---------

The triode fit up to the first tabled VDS at or above VDSAT + 50 mV (0.3 V on both kits), and the switch's log current fitted to the tabled gm/ID as well, over the LO swing plus 0.12 V. The degree of the triode fit in VDS was varied, at a span of 29 mV (``tclsh`` on the sizer procedures, working tree of 3d80b58):

.. list-table::
   :header-rows: 1

   * - degree in VDS
     - sky130A, dBm
     - worst fit error, sky130A
     - ihp-sg13g2, dBm
     - worst fit error, ihp-sg13g2
   * - 2
     - 1.87
     - 7.9 %
     - -1.06
     - 49 %
   * - 3
     - 0.31
     - 2.0 %
     - -1.80
     - 5.5 %
   * - 4
     - -0.10
     - 4.5 %
     - -1.61
     - 3.8 %

Degree 3 was kept, the lowest sum of the worst fit errors of both kits. Degree 4 lies nearer the simulation on both kits, and within the tolerance either way.

Kept model
----------

``bin/cocmix size SPEC`` and ``bin/cocmix sim SPEC`` at c1ae648 (the simulated figures from the prediction study of that commit, which runs ``cocmix sim`` on each spec):

.. list-table::
   :header-rows: 1

   * - spec
     - predicted IIP3
     - simulated IIP3
     - difference
   * - specs/sky130A.tcl, 27 C
     - 0.31 dBm
     - -0.81 dBm
     - 1.12 dB
   * - tests/cases/spec_warm_range.tcl, 30.5 C
     - 0.34 dBm
     -
     -
   * - specs/ihp-sg13g2.tcl, 27 C
     - -1.80 dBm
     - -1.61 dBm
     - -0.19 dB
   * - tests/cases/spec_warm_range_sg13g2.tcl, 30.5 C
     - -1.81 dBm
     -
     -

Over the 3.5 C step every other predicted figure moves by 0.2 dB or less (IF bandwidth 0.18 dB on SKY130 and 0.19 dB on SG13G2, P1dB 0.02 dB). P1dB is unchanged, because its linear part is still the fit of the large-signal switch-pair current at 50 and 100 mV a gate.

Prediction study
----------------

``taskset -c 0-2 tclsh tools/prediction_study.tcl -out build/study/sky130A.rst specs/sky130A.tcl tests/cases/study_sky130_*.tcl`` at c1ae648 and ``taskset -c 0-2 tclsh tools/prediction_study.tcl -out build/study/ihp-sg13g2.rst specs/ihp-sg13g2.tcl tests/cases/study_sg13g2_*.tcl`` at 31efd2c. The per-spec figures are given in :doc:`../sizing`, section Prediction study.

.. list-table::
   :header-rows: 1

   * - kit
     - specs simulated
     - IIP3 misses before (odd cubic, 2703639 and 36c2a98)
     - IIP3 misses after
     - predicted minus simulated
   * - sky130A
     - 13
     - 11
     - 0
     - +0.53 to +1.31 dB
   * - ihp-sg13g2
     - 14
     - 4
     - 0
     - -0.11 to +0.78 dB

The SKY130 prediction stays over the simulation on every spec. Most of the offset is the first-order term, which the model takes without the capacitance of the common source (c1 is 10 to 20 % high against the frozen runs).

IIP3 against level, before c1ae648
----------------------------------

This study was made while the SKY130 IIP3 prediction was a listed miss (the former row ``cocmix:prediction:sky130A:iip3_dbm``), with the odd cubic of the earlier sizer. It found the miss to be a matter of level. The sizer fits its cubic to the V-I current at 50 and 100 mV a gate, which the source reaches at about -19 and -13 dBm. Copies of benches/sky130A/twotone.sp with the first level moved were run at tt by the ngspice runner of cocmix at 1e392a8. They gave these intercepts (the worse of the two):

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

At the fit's levels the simulated intercept lies within 0.7 dB of the prediction. At the spec's level the gate swings 14 mV a side, and the third-order part of the V-I current there is 0.04 to 0.06 % of the linear part. The current read from the tables between VGS grid points is not smooth to 0.3 %. Its odd part over the gate step reads 3.468, 3.481, 3.487, 3.533, 3.524 and 3.546 mS at 25 to 150 mV in 25 mV steps.

The tables therefore cannot give the small-signal term, and the sizer keeps the fitted one. The products come from the core. The same deck read at the core IF nodes (IFCP, IFCN) gave 0.57 dBm on the lower side at -30 dBm, against the lower intercept at the load (Linearity, bandwidth and feedthrough testbenches, section Two-tone and compression figures).
