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

The rc-extracted gilbert_core is judged inside a copy of the schematic mixer. ``tclsh tools/rc_core.tcl`` (``make rc-core``) extracts the core with ``parasitics = "rc"``, splices it into build/rc/gilbert_mixer.spice in place of the schematic core, and runs the testbenches on it through ``signoff sim ... --schematic``, one ngspice thread per run. The followers, bias and loads stay schematic. The extracted core of the layout of commit 8e72e7c holds 60 devices, 147 capacitors and 5376 resistors, 4982 of them between the 204 pieces of VSS.

The extracted rows must fit in 30 core-minutes: conversion, twotone, compression and ifband at the six locked corners, and the 30 feedthrough samples at tt. A reduced or faster form is accepted only when every row figure at tt stays within 0.1 dB of the full rc netlist. dB and dBm figures are compared by their difference, and the supply current and IF bandwidth by 20 log10 of their ratio. ``-against DIR`` makes that comparison and fails when it is not met.

The rows are run on the netlist whose VSS network is reduced to a hub, with the short compression and two-tone forms:

.. code-block:: sh

   tclsh tools/rc_core.tcl -out build/rc/hub6 -jobs 2 -corner tt,ss_hot_low,ss_cold_low,ff_cold_high,sf_hot_low,fs_hot_low \
       -reduce VSS -quick -against build/rc/full conversion twotone compression ifband
   tclsh tools/rc_core.tcl -out build/rc/hub6 -jobs 2 -reduce VSS -quick -against build/rc/full feedthrough

Without ``-extracted FILE`` the tool extracts the layout as built. The figures below were made on the extraction of 8e72e7c in build/rc/gilbert_core_full.spice, given with ``-extracted``, under ``taskset -c 2,3 /usr/bin/time sh -c '...'`` around both commands. build/rc/full holds the figures of the full rc netlist at tt as BENCH/spec/values.csv. A new layout needs new reference runs there (``tclsh tools/rc_core.tcl -out DIR BENCH`` without ``-reduce`` and ``-quick``).

.. list-table::
   :header-rows: 1

   * - option of tools/rc_core.tcl
     - effect
   * - ``-reduce VSS``
     - the resistor network of VSS becomes a hub fitted to its exact resistances, below (5376 resistors down to 419, every device kept)
   * - ``-quick``
     - the compression and two-tone testbenches run in their short forms (below)
   * - ``-merge VSS``
     - every extracted piece of VSS becomes the port node VSS, and the resistors and capacitors that then join VSS to itself are dropped (394 resistors are left, every capacitor is kept)
   * - ``-merge VSS -terminals``
     - as above, but the VSS pieces under a device's first three terminals keep their own resistors to the rest of VSS (1886 resistors are left)
   * - ``-against DIR``
     - compares each row figure with the run in DIR/BENCH/spec/values.csv
   * - ``-short NETS``, ``-nocap``
     - the loss split of the core (idealised nets, no capacitance)

Reduced VSS network
~~~~~~~~~~~~~~~~~~~

With ``-reduce VSS`` the pieces of VSS are sorted by the terminals they lie under. A piece under a MOS source or drain or under a resistor end carries device current. A piece under a gate or a bulk, and every terminal of a device whose terminals all lie on VSS (a dummy), carries none and is joined to the port. The resistor network is solved exactly with every other piece eliminated, which gives the resistance matrix Z of the current-carrying pieces to the port. The network is then replaced by a hub. One resistor of the mean off-diagonal Z joins the port to the node VSS__hub, and one resistor of Z\ :sub:`ii` less that mean joins the hub to each piece. Every piece thus keeps its exact resistance to the port, and the pieces share the mean of their mutual resistances. Every capacitor and every device is kept. The dummies, whose terminals then all lie on VSS, carry nothing, but they must stay because a mismatch sample takes its random draws from one seeded sequence, instance by instance. Dropping them moved the feedthrough samples by up to 1.18 dB.

On 8e72e7c the current-carrying pieces are the 24 V-I sources. They lie 14.99 to 15.06 ohm from the port, and their mutual resistances lie between 1.36 and 1.85 ohm, so the hub resistor is 1.662 ohm and each source keeps about 13.4 ohm of its own. The tool prints the largest departure of a mutual resistance from the hub resistor (0.307 ohm here), which should be checked on a new layout. The reduction fails when a piece lies nearer the port than the mean mutual resistance, when a piece under device current has no resistor path to the port, and when a resistor of the net has no positive value.

The hub also keeps the circuit matrix sparse, while the exact network of the 24 sources couples every pair of them. Runs of a scratch deck (the compression testbench cut to -30, -6 and -1.5 dBm, run with ngspice and ``rusage all``) gave these figures for the last transient: 3399 fill-in entries and 3.5 s of factoring on the merged netlist, 4749 entries and 5.4 s with the exact source network, and 3547 entries and 3.2 s with the hub.

Short testbench forms
~~~~~~~~~~~~~~~~~~~~~

``-quick`` writes two decks into OUT/benches/ from the committed ones and names them in the run's configuration. The committed testbenches are not changed.

.. list-table::
   :header-rows: 1

   * - testbench
     - short form
     - transients at tt on 8e72e7c
   * - compression
     - The steps start at -6 dBm on the long form's grid of 3 dB from -27 dBm, so the bracket, the bisection and p1db_dbm are the long form's own whenever no level under -6 dBm is compressed by 1 dB. If the first step is already 1 dB down, the steps are run again from -27 dBm. The skipped levels only feed expansion_db, which no row reads.
     - 9 instead of 16
   * - twotone
     - The run at -25 dBm a tone is left out. It only gives the slopes and iip3_plus5_dbm, which no row reads. The run with the RF off and its floor check are kept.
     - 2 instead of 3

On the schematic at tt the short forms gave p1db_dbm = -2.862184 dBm and iip3_dbm = -0.7638047 dBm, equal to the long forms (``signoff sim CONFIG BENCH --corner tt --schematic`` with a copy of signoff/mixer_sky130.toml that names the short decks, in build/rc/schematic_quick/). On the reduced netlist at tt they gave -1.817 and -1.2847 dBm, equal to the long forms there. tests/rc_core.test runs both compression forms on the cubic stand-in with a 1 dB point above and below -6 dBm.

Cost and accuracy
~~~~~~~~~~~~~~~~~

The cost is given as the CPU time (user and system) that /usr/bin/time reported for the whole command pinned with ``taskset -c 2,3``, not as wall time, because other runs shared the machine. The full rc netlist at tt is the reference. Its runs were ``tclsh tools/rc_core.tcl -out DIR -extracted build/rc/gilbert_core_full.spice BENCH`` on the extraction of 8e72e7c, with the feedthrough samples run at commit 53b65a7 (2463 core-seconds for the 30 samples).

.. list-table::
   :header-rows: 1

   * - netlist and testbenches
     - core-seconds
     - difference against the full rc netlist at tt
     - outcome
   * - hub, long forms, tt only (commit 3e1edde, ``-reduce VSS``)
     - 734 for the five testbenches, pinned to cores 6 and 7
     - gain +0.025 dB, current -0.004 dB, IIP3 -0.017 dB, P1dB -0.036 dB, IF bandwidth -0.000 dB, feedthrough samples from -0.083 dB (sample 15) to +0.068 dB (sample 5)
     - within 0.1 dB
   * - hub, short forms, the whole set (commit 3e1edde, ``-reduce VSS -quick``)
     - 1697 (28.3 core-minutes)
     - the same figures as the long forms
     - meets the cost and the tolerance
   * - hub with the shorted dummies dropped, short forms, the whole set (commit 8df4da3, reverted at adba6ee)
     - 1398 (23.3 core-minutes)
     - gain +0.025 dB, current -0.004 dB, IIP3 -0.035 dB, feedthrough samples up to +1.18 dB (sample 1), P1dB not read because compression stopped at ss_hot_low ("Timestep too small", node vdd_wire)
     - refused, the samples no longer match the full netlist's mismatch draws
   * - hub, short forms with 20 ns of settling in place of 40 ns for twotone and ifband, tt (scratch decks in build/rc/settle/)
     - twotone 53.5, ifband 29.6, pinned to cores 6 and 7
     - IIP3 +0.025 dB (+0.042 dB against the 40 ns form), IF bandwidth -0.000 dB
     - not adopted, because the short form would no longer reproduce the long form

The whole set takes 1697 of the 1800 core-seconds allowed, so a layout with more extracted devices must be measured again before its rows are run this way. The rows with ``-reduce VSS`` keep the P1dB within 0.04 dB and every feedthrough sample within 0.09 dB of the full netlist, where merging VSS into one node shifted them by 0.2 and 0.31 dB. The bulk pieces carry no current and are held at the port. Holding them on dividers between the hub and the port (scratch netlists, below) moved the gain at -1.5 dBm the other way by as much, so the dividers were left out.

Netlists tried before the hub ran the scratch deck of three compression levels above on cores 2 and 3, two runs at a time. The table gives their user time, their gain at -30 dBm and the change of gain from there to -1.5 dBm. The full rc netlist gives -1.202 dB at -1.5 dBm and +0.005 dB at -30 dBm in its compression run.

.. list-table::
   :header-rows: 1

   * - VSS network
     - VSS resistors
     - user seconds
     - at -1.5 dBm
     - at -30 dBm
   * - merged into the port (``-merge VSS``)
     - 0
     - 19.4
     - -1.062 dB
     - -0.003 dB
   * - exact elimination onto the 93 pieces under terminals
     - 4278
     - conversion alone 86.7, as slow as the full netlist
     - equal to the full netlist (conversion gain +0.00004 dB)
     -
   * - the above with every conductance under 1 % of its node's total dropped, the largest spanning tree kept
     - 945
     - 75.0
     - -1.204 dB
     - +0.007 dB
   * - the above with the dummies dropped
     - 389
     - 60.9
     - -1.229 dB
     - +0.022 dB
   * - exact network of the 24 sources, the other pieces joined to the port
     - 300
     - 27.8
     - -1.229 dB
     - +0.030 dB
   * - largest spanning tree of that network alone
     - 24
     - 19.9
     - -1.042 dB
     - -0.258 dB
   * - hub, the other pieces joined to the port (``-reduce VSS``)
     - 25
     - 22.9
     - -1.228 dB
     - +0.029 dB
   * - hub, the gate and bulk pieces on dividers between hub and port
     - 161
     - 27.2
     - -1.148 dB
     - -0.022 dB

Earlier runs were made with tools/rc_core.tcl of commit e354bcf.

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

The merged netlist runs conversion at tt in about a sixth of the full netlist's time, but the whole set remains over the budget by about four core-minutes, and the full network's P1dB and feedthrough are not reproduced within 0.1 dB. The merged run was made with ``taskset -c 2,3 tclsh tools/rc_core.tcl -out build/rc/merged6 -jobs 2 -corner tt,ss_hot_low,ss_cold_low,ff_cold_high,sf_hot_low,fs_hot_low -extracted build/rc/gilbert_core_full.spice -merge VSS conversion twotone compression ifband`` and the same command with ``feedthrough`` at tt. Keeping the VSS pieces under the device terminals did not restore the P1dB, because the network between those pieces was still merged. The hub runs above show that the shift comes from the resistance between the V-I sources and the port. Conversion with 1886 resistors ran as fast as with 394. On the merged netlist the last transient of the scratch deck spent 3.0 s loading devices and 3.5 s factoring the matrix.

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

Not run: a core layout whose VSS extracts to fewer pieces, because layout/sky130A/gilbert_core.tcl is being changed for the gain loss. The gain of this core rises by 1 dB near -9 dBm before it falls. The short compression form skips those levels, which is safe because a rise is never read as compression.

Rows on the reduced netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The six-corner rows of the hub-reduced run with the short forms (commit 3e1edde, the command at the head of this section) follow. The conversion gain misses its row at fs_hot_low, as it did on the merged netlist. Away from tt the reduced netlist has no full-netlist reference. At sf_hot_low its IIP3 lies 0.55 dB above that of the merged netlist (0.17 dBm), and elsewhere within 0.1 dB of it.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - current (mA)
     - IIP3 (dBm)
     - P1dB (dBm)
     - IF bandwidth (MHz)
   * - tt
     - 0.03
     - 10.03
     - -1.28
     - -1.82
     - 736
   * - ss_hot_low
     - -1.28
     - 7.64
     - 1.39
     - -2.80
     - 581
   * - ss_cold_low
     - -1.23
     - 9.59
     - -2.34
     - -1.75
     - 827
   * - ff_cold_high
     - 3.05
     - 12.66
     - -1.75
     - -2.88
     - 895
   * - sf_hot_low
     - -2.98
     - 9.65
     - 0.72
     - -0.84
     - 808
   * - fs_hot_low
     - -4.29
     - 9.82
     - 0.61
     - 0.58
     - 789

The 30 feedthrough samples at tt lie from -51.90 to -46.34 dBm (worst at sample 11).
