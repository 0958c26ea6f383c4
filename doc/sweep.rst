Corner sweep
============

``bin/cocmix sweep SPEC`` runs the conversion testbench and the region check of the spec's sized schematic at every point of process, resistor corner, supply and temperature, and the start-up testbench at the crossings below. Each ngspice run has its own folder under build/KIT/sweep/ (build/KIT/NAME/sweep/ for a trial spec), holds one thread, and the runs share the cores (``-jobs N``, all cores unless given). ``make sweep`` runs both shipped specs and copies each summary into doc/sweep/. The sweep is not part of ``make test``, because it takes more than ten core-minutes a kit.

.. list-table::
   :header-rows: 1

   * - axis
     - SKY130
     - SG13G2
   * - process
     - tt, ss, ff, sf, fs
     - tt, ss, ff, sf, fs (cornerMOSlv)
   * - resistor corner
     - typ, low, high
     - typ, bcs, wcs (cornerRES)
   * - supply
     - low, nominal, high: 1.62, 1.8, 1.98 V
     - low, nominal, high: 1.08, 1.2, 1.32 V
   * - temperature
     - spec min, 27 C, spec max: -40, 27, 125 C
     - -40, 27, 125 C

That is 135 points a kit. The capacitors stay at their typical corner. The region check judges every NMOS device by the rules of :doc:`regions` at each point, the follower sinks at the IF trough of the P1dB-limit input as well.

Table and summary
-----------------

build/KIT/sweep.csv holds one line a point and figure (columns process, res, supply, vdd, temp, figure, value). The figures are gain_db and supply_ma of the conversion testbench, the margin in volts of each region rule of each device (``region XM5 triode_mean``), and the start-up flags of the start-up testbench. A run that fails or prints no figure is a line whose value is ``failed``, never a missing line, and the sweep then exits with status 1.

The summary gives the worst point of each figure: the lowest and the highest gain, the highest current, the lowest margin of each region rule and the lowest start-up flag. The gain is held to the spec's conversion_gain row, the current to its supply_current row, a region margin to 0 and a start-up flag to 1. A miss is printed as MISS, and the sweep exits with status 1, unless signoff/pending holds a row ``cocmix:sweep:KIT:FIGURE`` measured on this spec (its reason starts with the spec's path and the first 12 digits of its sha256). The summary is also written to build/KIT/sweep.rst, the table below.

Start-up at the crossings
-------------------------

The start-up testbench (fast and slow supply ramps) runs at six crossings a kit: slow process at the spec's lowest temperature and the low supply, fast process at the highest temperature and the low supply, and both non-typical resistor corners with the fast and with the slow process at the nominal supply and 27 C. The bias reference started at every crossing on both kits (start-up flags 1 in the tables below).

Worst points
------------

The SKY130 table comes from ``bin/cocmix sweep specs/sky130A.tcl -jobs 2`` at the sizes of d29b633 (the finger widths of the core layout), pinned to two cores, which exited with status 1 on the quad window below. The SG13G2 table comes from ``make sweep`` at cfb134b, on the schematic, run as ``taskset -c 2,3,6,7 make sweep`` on four cores while two prediction studies and a layout run held the other four: 260 s for SKY130 and 620 s for SG13G2 with four runs at once (276 ngspice runs each), 947 s for the whole target, which exited with status 0. The region figures are margins in volts. The rows of the specification are judged by ``signoff run`` at the six locked corners and do not take these figures.

SKY130
~~~~~~

.. include:: sweep/sky130A.rst

SG13G2
~~~~~~

.. include:: sweep/ihp-sg13g2.rst

Findings
--------

Every figure holds at every point on both kits. Every region rule held at cfb134b. The shorter quad fingers of d29b633 (12 of 4.12 um instead of 6 of 8.23 um, for the rc-extracted core's gain) move the quad's VGS - VT out of its window at one end: threshold_high of M1 to M4 misses by 13.5 mV at ss, res low, 1.98 V, 125 C, while threshold_low keeps 12.5 mV at ff, res high, 1.62 V, -40 C. The spread of VGS - VT over the sweep (151 mV) is now wider than the 150 mV window, so no quad overdrive meets both ends. A sweep at quad fingers of 4.94 um (budget 5 um, V-I 4.5 um, a working tree of d29b633) missed by 27.4 mV at the same point. The four rules stand as ``cocmix:sweep`` rows in signoff/pending. The thinnest margins are these:

.. list-table::
   :header-rows: 1

   * - kit
     - figure
     - worst point
     - margin
   * - SKY130
     - conversion gain
     - ss, res low, 1.62 V, 125 C
     - 1.20 dB over the -4 dB row
   * - SKY130
     - quad threshold_low, threshold_high
     - ff, res high, 1.62 V, -40 C and ss, res low, 1.98 V, 125 C
     - 12.5 and -13.5 mV
   * - SKY130
     - M5, M6 triode_mean
     - sf, res high, 1.62 V, -40 C
     - 9.0 mV
   * - SG13G2
     - supply current
     - sf, res bcs, 1.32 V, 125 C
     - 0.59 mA under the 16 mA row
   * - SG13G2
     - M5, M6 triode_mean
     - ff, res wcs, 1.32 V, 27 C
     - 3.7 mV
   * - SG13G2
     - M10, M11 saturation_trough and M9 saturation
     - sf, res bcs, 1.08 V, 125 C and ff, res wcs, 1.08 V, 125 C
     - 4.5 and 7.9 mV

The sweep at 3678da7 found the SG13G2 supply current at 18.73 mA, over the row, and five region rules missing on the two kits (three on SKY130, two on SG13G2). The mends, each recorded with its figures, are in :doc:`sizing`, sections Sweep misses on SG13G2 and Sweep misses on SKY130. The SKY130 bias reference leaves its intended operation at 1.62 V and -40 C, which no region rule judges (``cocmix:reference:sky130A:headroom``).
