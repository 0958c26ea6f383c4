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

From ``make sweep`` at 3678da7, on the schematic, with eight runs at once on eight cores that two other simulations shared: 209 s for SKY130 and 390 s for SG13G2 (276 ngspice runs each), 600 s for the whole target. The target exits with status 1 at this commit, because the SG13G2 sweep found a miss (M9) and two met rules that its list still held; signoff/pending was brought to these figures after the run. The region figures are margins in volts. The rows of the specification are judged by ``signoff run`` at the six locked corners and do not take these figures.

SKY130
~~~~~~

.. include:: sweep/sky130A.rst

SG13G2
~~~~~~

.. include:: sweep/ihp-sg13g2.rst

Findings
--------

The sweep reaches corners that the six locked corners leave out. Each miss is listed in signoff/pending under its ``cocmix:sweep`` key with its figure.

.. list-table::
   :header-rows: 1

   * - kit
     - figure
     - worst point
     - what it shows
   * - SG13G2
     - supply current
     - sf, res bcs, 1.32 V, 125 C
     - The total lies over the 16 mA row of the specification. The six locked corners give 14.38 mA at most.
   * - both
     - M5, M6 triode_mean
     - ff, res high (SKY130) or wcs (SG13G2), the high supply
     - The LO-period mean VDS of the V-I pair comes closer to VDSAT than the 50 mV that the triode rule asks.
   * - SKY130
     - M10, M11 saturation_trough
     - fs, res high, 1.62 V, -40 C
     - The follower sinks lose saturation at the IF trough of the P1dB-limit input.
   * - SKY130
     - M1 to M4 threshold_high
     - ss, res low, 1.98 V, 125 C
     - The quad's VGS-VT rises over the +100 mV end of its window.
   * - SG13G2
     - M9 saturation
     - ff, res wcs, 1.08 V, 125 C
     - The bias reference device leaves saturation at the low supply.

The SG13G2 sink trough, which missed by 90.7 mV at sf, res bcs, 1.08 V, 125 C in the run at 9e1070a, is met since the budgets of 8b8d8fc (margin +1.7 mV there), and M9 misses since them. The gain at its lowest and highest point is given in the tables above, and the work on the V-I bias, the sink headroom and the gain spread is recorded in :doc:`sizing`, section Region misses and gain spread.
