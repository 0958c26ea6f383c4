SKY130 core layout
==================

Extracted runs
--------------

The rc-extracted gilbert_core is judged inside a copy of the schematic mixer. ``tclsh tools/rc_core.tcl`` (``make rc-core``) extracts the core with ``parasitics = "rc"``, splices it into build/rc/gilbert_mixer.spice in place of the schematic core, and runs the testbenches on it through ``signoff sim ... --schematic``, one ngspice thread per run. The followers, bias and loads stay schematic. The extracted core of the layout of commit 8e72e7c holds 60 devices, 147 capacitors and 5376 resistors, 4982 of them between pieces of VSS.

The extracted rows must fit in 30 core-minutes: conversion, twotone, compression and ifband at the six locked corners, and the 30 feedthrough samples at tt. A reduced or faster form is accepted only when every row figure at tt stays within 0.1 dB of the full rc netlist. dB and dBm figures are compared by their difference, and the supply current and IF bandwidth by 20 log10 of their ratio. ``-against DIR`` makes that comparison and fails when it is not met.

.. list-table::
   :header-rows: 1

   * - option of tools/rc_core.tcl
     - effect
   * - ``-merge VSS``
     - every extracted piece of VSS becomes the port node VSS, and the resistors and capacitors that then join VSS to itself are dropped (394 resistors are left, every capacitor is kept)
   * - ``-merge VSS -terminals``
     - as above, but the VSS pieces under a device's first three terminals keep their own resistors to the rest of VSS (1886 resistors are left)
   * - ``-against DIR``
     - compares each row figure with the run in DIR/BENCH/spec/values.csv
   * - ``-short NETS``, ``-nocap``
     - the loss split of the core (idealised nets, no capacitance)

Cost and accuracy
~~~~~~~~~~~~~~~~~

Every run below was made with tools/rc_core.tcl of commit e354bcf on the layout of commit 8e72e7c, pinned with ``taskset -c 2,3``. The runs often shared those two cores with one another, so the cost is given as the CPU time (user and system) that /usr/bin/time reported for the whole command, not as wall time. The full rc netlist at tt is the reference. Its own runs were made with ``taskset -c 2,3 tclsh tools/rc_core.tcl -out build/rc/full_BENCH -extracted build/rc/gilbert_core_full.spice BENCH``.

.. list-table::
   :header-rows: 1

   * - netlist and solver
     - core-seconds
     - difference against the full rc netlist at tt
     - outcome
   * - full rc, tt only
     - conversion 83 (with the extraction), twotone 813, compression 1116, ifband 339, feedthrough about 65 a sample (four samples run, read from ps)
     - reference
     - tt alone costs about 72 core-minutes, so the six corners were not run
   * - VSS merged, the whole set
     - 2030 (33.8 core-minutes)
     - gain -0.007 dB, current +0.064 dB, IIP3 +0.037 dB, P1dB +0.196 dB, IF bandwidth +0.035 dB, feedthrough samples 1 to 4 from +0.05 to +0.31 dB
     - misses the cost and the P1dB and feedthrough tolerance
   * - VSS merged with the terminal pieces kept, tt
     - conversion and compression 207 together, conversion alone 14.6 (14.5 on the merged netlist)
     - gain -0.068 dB, current +0.045 dB, P1dB +0.194 dB
     - no faster, and P1dB still misses
   * - VSS merged with KLU and 1 mOhm between the supply source and its bond wire, tt
     - conversion 9, twotone 84, ifband 28, compression stopped
     - gain -0.007 dB, current +0.064 dB, IIP3 +0.075 dB, IF bandwidth +0.035 dB
     - compression still stops at its first step (node vdd_wire)

The merged netlist runs conversion at tt in about a sixth of the full netlist's time, but the whole set remains over the budget by about four core-minutes, and the full network's P1dB and feedthrough are not reproduced within 0.1 dB. The merged run was made with ``taskset -c 2,3 tclsh tools/rc_core.tcl -out build/rc/merged6 -jobs 2 -corner tt,ss_hot_low,ss_cold_low,ff_cold_high,sf_hot_low,fs_hot_low -extracted build/rc/gilbert_core_full.spice -merge VSS conversion twotone compression ifband`` and the same command with ``feedthrough`` at tt. Keeping the VSS pieces under the device terminals shows that the P1dB shift does not come from the path between the V-I sources and the VSS port. Conversion with 1886 resistors ran as fast as with 394, so the 60 extracted devices, not the remaining resistors, now set the simulation time.

The KLU runs used a copy of the rc configuration with ``[spice] options = "klu"`` and decks whose supply source fed its bond wire through a series resistor. The stall is a first step after ``alterparam`` and ``reset`` (the twotone deck stops at its third transient, at +5 dB). On the schematic, the series resistor cured the stall in twotone, but on the extracted core compression still stopped. The resistor also moved the schematic IIP3 at tt by more than the 0.01 dB allowed for a testbench change, and KLU itself moved the schematic IIP3 by 0.02 to 0.10 dB against the default solver. The testbenches were therefore left as they were.

.. list-table::
   :header-rows: 1

   * - supply network of the twotone deck on the schematic at tt
     - IIP3, default solver
     - IIP3, KLU
   * - source into the bond wire, as committed
     - -0.764 dBm
     - stops at the +5 dB run (node vdd_wire)
   * - 1 mOhm between source and bond wire
     - -0.783 dBm
     - -0.804 dBm
   * - 1 uOhm between source and bond wire
     - -0.747 dBm
     - -0.847 dBm
   * - 0.2 ohm ahead of the bond wire
     - -0.737 dBm
     - stops (node vdd)

With 1 mOhm every other schematic figure at tt (gain, current, P1dB, IF bandwidth and the 30 feedthrough samples) stayed within 0.003 dB. These runs were ``signoff sim CONFIG twotone --corner tt --schematic`` with the copies in build/klu/.

Not run: a core layout whose VSS extracts to fewer pieces, because layout/sky130A/gilbert_core.tcl is being changed for the gain loss, and a short form of the testbenches. Compression needs 16 transients at tt on this core, because its gain rises by 1 dB near -9 dBm before it falls, so a search that starts higher could miss the crossing.

Rows on the merged netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~

The six-corner rows of the VSS-merged run above follow. They lie within 0.2 dB of the full rc netlist at tt (0.31 dB for single feedthrough samples), and the conversion gain misses its row at fs_hot_low.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - current (mA)
     - IIP3 (dBm)
     - P1dB (dBm)
     - IF bandwidth (MHz)
   * - tt
     - -0.01
     - 10.11
     - -1.23
     - -1.59
     - 739
   * - ss_hot_low
     - -1.25
     - 7.69
     - 1.37
     - -2.69
     - 582
   * - ss_cold_low
     - -1.21
     - 9.68
     - -2.36
     - -1.52
     - 827
   * - ff_cold_high
     - 3.04
     - 12.78
     - -1.81
     - -2.57
     - 902
   * - sf_hot_low
     - -2.99
     - 9.72
     - 0.17
     - -0.62
     - 810
   * - fs_hot_low
     - -4.31
     - 9.89
     - 0.68
     - 0.78
     - 791

The 30 feedthrough samples at tt lie from -51.68 to -46.22 dBm (worst at sample 11).
