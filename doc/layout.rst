Core layout
===========

gilbert_core holds the quad (M1 to M4), the V-I pair (M5, M6) and the IF loads (RD1, RD2) of the SKY130 mixer. It is drawn by the Magic Tcl script layout/sky130A/gilbert_core.tcl, which ``make layout`` runs into build/sky130A/gilbert_core.gds. Every device is made by Magic's sky130 device generators, and every size is read from build/sky130A/sizes.tcl, so the layout follows the sizer without edits. At the sizes of b8b6b94 (quad 6 fingers of 8.23 um at L = 0.15 um, V-I pair 12 fingers of 7.29 um at L = 0.3 um) the cell measures 28.97 x 44.81 um.

Floorplan
---------

The cell is mirror-symmetric about its vertical axis and enclosed by its own p+ guard ring (tap, licon, li and met1, tied to VSS). From the bottom up it contains:

1. the RFP gate bus, the lower pad band of the V-I gates, the V-I row and the upper pad band, with the RFN gate bus above it,
2. a tap strip, then the low LOP bus, quad row 2 (M3 and M4, sources on TN), the LON bus, quad row 1 (M1 and M2, sources on TP) and the high LOP bus,
3. a second tap strip, the IFCP and IFCN buses, the interleaved load segments with a dummy segment at each side, and the VDD bus on met2.

The RF pins are on the left edge and LOP and LON on the right, on met2, and IFCP and IFCN leave at the top on met3. Each row carries one dummy finger at each end, tied to VSS. The tap strips keep every n-diffusion within the latch-up distance of a tap.

Devices and gate contacts
-------------------------

The quad is common-centroid over two rows (ABBA BAAB, with A and B swapped between the rows). Its fingers are drawn in pairs, one generated two-finger cell each, in which the two fingers belong to the two devices that share a source net (M1 and M2 in row 1, M3 and M4 in row 2). The source strip between them is shared, and the drains are the outer strips. Below L = 0.26 um the generator alternates the gate contacts of a two-finger cell, so one finger of each pair is contacted on top and the other at the bottom. A pair whose left finger must reach the top bus is flipped. The layout script refuses a quad length of 0.26 um or more.

The V-I pair is common-centroid (ABBA) in units of two fingers around a shared drain strip, with VSS on the outer strips. Every V-I gate is contacted at both ends. Each pad band holds the pads of both devices. At the bottom, M5 reaches the outer RFP bus through a met1 stub and M6 lands by via1 on an RFN met2 bus drawn over the pads. At the top the roles are swapped. Two met3 columns in the left side column join each met2 pad bus to the outer met1 bus of the same net, and the script refuses a V-I length under 0.26 um, where the generator would alternate the contacts.

Straps
------

Each device row is crossed by three horizontal met2 tracks: TP, IFCP and IFCN in row 1, TN, IFCP and IFCN in row 2, and VSS, TP and TN in the V-I row. Each strip lands on the track of its own net through a via1 over the full track height. Eight vertical met3 straps, in the order IFCP TP IFCN TN TN IFCP TP IFCN over the width of the quad, join the tracks through a via2 at every crossing of their own net.

.. list-table::
   :header-rows: 1

   * - item
     - rule
   * - met1 and met2 track height
     - under 2.9 um, to keep the wide-metal spacing (m1.3ab, m2.3ab) away
   * - strip landing
     - 0.29 um of met1 under each via1, because the generated strips (0.23 um) cannot enclose it
   * - met3 strap
     - the slot pitch less 0.4 um, at most 0.8 um and at least 0.4 um (0.7 um at the present sizes)
   * - gate pad bands
     - 0.4 um high, 0.3 um from the outer bus
   * - met3 space
     - 0.3 um (m3.2)

Measurement
-----------

``make rc-core`` measures the core as drawn. It writes build/rc/extract.toml, a copy of signoff/mixer_sky130.toml with ``parasitics = "rc"`` on the gilbert_core [[cell]], runs ``signoff extract`` on it, splices the extracted subcircuit into a copy of design/sky130A/gilbert_mixer.spice in place of the schematic's gilbert_core (build/rc/gilbert_mixer.spice), and runs ``signoff sim ... --schematic`` on build/rc/mixer_sky130_rc.toml, whose ``schematic`` names the spliced netlist. The followers and the bias outside the core stay schematic. ``RC_BENCHES`` and ``RC_CORNER`` choose the testbenches and corners (default conversion at tt). The splice refuses an extracted file that is missing, holds no gilbert_core, has no ``.ends``, or lists the ports in another order than the schematic.

The loss is split by rerunning the conversion testbench with the extracted resistors of one group of nets set to 1 mOhm (``tclsh tools/rc_core.tcl -short NETS``, a resistor counts when both of its nodes lie on the named nets) or with every extracted capacitance set to zero (``-nocap``). Every figure of the split is the conversion gain at tt, run pinned to two cores (``taskset -c 0,1``). The schematic gives 1.68 dB (``signoff sim signoff/mixer_sky130.toml conversion --corner tt --schematic`` at 2703639).

Split of the loss
-----------------

The layout of 2703639 was measured with tools/rc_core.tcl of 8e72e7c, and the mended layout at 8e72e7c, with ``tclsh tools/rc_core.tcl -extracted FILE -short NETS`` on one extraction each.

.. list-table::
   :header-rows: 1

   * - set to 1 mOhm
     - layout of 2703639
     - recovered
     - layout of 8e72e7c
     - recovered
   * - nothing
     - -2.72 dB
     -
     - 0.00 dB
     -
   * - tn, tp (V-I drains to quad sources)
     - 0.12 dB
     - 2.84 dB
     - 0.71 dB
     - 0.71 dB
   * - RFP, RFN (V-I gates)
     - -1.79 dB
     - 0.93 dB
     - 0.45 dB
     - 0.45 dB
   * - every capacitance zero (``-nocap``)
     - -2.43 dB
     - 0.29 dB
     - 0.21 dB
     - 0.21 dB
   * - LOP, LON (quad gates)
     - -2.43 dB
     - 0.29 dB
     - 0.24 dB
     - 0.24 dB
   * - IFCP, IFCN
     - -2.61 dB
     - 0.11 dB
     - 0.12 dB
     - 0.12 dB
   * - VSS
     - -2.77 dB
     - -0.05 dB
     - -0.01 dB
     - -0.01 dB
   * - all of the above, and every capacitance zero
     - 1.58 dB
     - 4.30 dB
     - 1.62 dB
     - 1.62 dB

The extracted core of 2703639 held 4833 resistors (4515 on VSS) and that of 8e72e7c holds 5376 (4982 on VSS), with 151 and 147 capacitors.

Most of the old loss sat in the quad's sources. Magic's rc extraction ties an outer source or drain strip to its device at one end of a diffusion ladder, about 90 ohm for a finger of 8.23 um, while a strip shared by two fingers is tied straight to its contacts (about 4 ohm a finger). The quad of 2703639 was drawn as single-finger units, so every quad source was an outer strip, and the shared source strips of the pairs remove that ladder. What remains on tn and tp is mostly the licon resistance of the strips (185 ohm a contact in the kit's extraction rules) and the via2 of the straps. The extraction also ties each gate to the middle of its finger, so contacting the V-I gates at both ends halves the poly resistance that the extracted gate sees, and the rest only falls with shorter fingers.

The rc core against the schematic
---------------------------------

At tt, on the layout of 8e72e7c, with ``make rc-core RC_BENCHES="conversion compression"`` and ``tclsh tools/rc_core.tcl -extracted build/rc/gilbert_core.spice twotone ifband``, against ``signoff sim signoff/mixer_sky130.toml BENCH --corner tt --schematic``:

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - rc core, 2703639
     - rc core, 8e72e7c
     - core-seconds of the rc run
   * - conversion gain
     - 1.68 dB
     - -2.72 dB
     - 0.00 dB
     - 83
   * - supply current
     - 10.22 mA
     - 9.94 mA
     - 10.04 mA
     -
   * - IIP3
     - -0.76 dBm
     - not run
     - -1.27 dBm
     - 840
   * - P1dB
     - -2.86 dBm
     - not run
     - -1.78 dBm
     - 1120
   * - IF bandwidth
     - 1037 MHz
     - not run
     - 736 MHz
     - 340

The rc core compresses at a higher input than the schematic because its gain is lower, and it expands by 1.04 dB before it compresses (0.74 dB on the schematic). The schematic runs took 3 to 19 core-seconds each. The core-seconds of the rc runs are the user time of ``/usr/bin/time``, with the two-tone and IF bandwidth runs parted by the CPU time of the IF bandwidth run as ``ps`` read it, because three runs shared the two cores. The conversion figure comes from a run of the same layout alone and includes the extraction, and the compression figure is the rest of the user time of the ``make rc-core`` run.

The conversion and IF bandwidth testbenches were also run at the six locked corners on the same extraction, and the two-tone testbench at ss_cold_low, where the schematic's IIP3 is lowest. The commands were ``tclsh tools/rc_core.tcl -extracted build/rc/gilbert_core.spice -jobs 1 -corner tt,ss_hot_low,ss_cold_low,ff_cold_high,sf_hot_low,fs_hot_low conversion`` (507 core-seconds), the same with ``-jobs 2 -corner ss_hot_low,ss_cold_low,ff_cold_high,sf_hot_low,fs_hot_low ifband`` (1661 core-seconds) and with ``-jobs 1 -corner ss_cold_low twotone`` (804 core-seconds). The schematic took 10, 38 and 17 core-seconds for the same runs.

.. list-table::
   :header-rows: 1

   * - corner
     - gain, schematic
     - gain, rc core
     - IF bandwidth, schematic
     - IF bandwidth, rc core
   * - tt
     - 1.68 dB
     - 0.00 dB
     - 1037 MHz
     - 736 MHz
   * - ss_hot_low
     - 0.30 dB
     - -1.29 dB
     - 782 MHz
     - 581 MHz
   * - ss_cold_low
     - 0.60 dB
     - -1.25 dB
     - 1192 MHz
     - 827 MHz
   * - ff_cold_high
     - 4.90 dB
     - 3.02 dB
     - 1337 MHz
     - 896 MHz
   * - sf_hot_low
     - -1.54 dB
     - -2.99 dB
     - 1129 MHz
     - 808 MHz
   * - fs_hot_low
     - -2.79 dB
     - -4.31 dB
     - 1131 MHz
     - 789 MHz

At fs_hot_low the rc core misses the gain row (at least -4 dB) by 0.31 dB. Its IF bandwidth keeps 431 MHz over the 150 MHz row at ss_hot_low. At ss_cold_low its IIP3 is -2.36 dBm against -1.90 dBm on the schematic, 0.64 dB inside the -3 dBm row. The two-tone testbench at the other four corners, the compression testbench away from tt and the 30 feedthrough samples were not run on the rc core.

Attempts and open items
-----------------------

The rc core of 8e72e7c loses 1.68 dB of gain at tt against the schematic, so the bar of 1 dB is missed by 0.68 dB. Four cores were measured:

.. list-table::
   :header-rows: 1

   * - layout
     - schematic
     - rc core
     - loss
   * - 2703639, single-finger quad units, V-I gates contacted at one end
     - 1.68 dB
     - -2.72 dB
     - 4.40 dB
   * - quad pairs only, V-I gates still at one end (a working tree between 2703639 and 8e72e7c)
     - 1.68 dB
     - -0.50 dB
     - 2.18 dB
   * - 8e72e7c, quad pairs, V-I gates at both ends
     - 1.68 dB
     - 0.00 dB
     - 1.68 dB
   * - 8e72e7c with the kit's finger_width budget at quad 5 and vi 4.5 um (quad 10 fingers of 4.94 um, V-I 20 fingers of 4.37 um), not committed
     - 2.11 dB
     - 0.91 dB
     - 1.20 dB

The last row is a re-size. It shortens the fingers, which cuts both the gate resistance and the share of licon resistance on tn and tp, and it changes the schematic, so it was not adopted with this layout. The rows of signoff/pending and the figures of the sizing notes still hold the sizes of b8b6b94.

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
