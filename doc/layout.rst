Core layout
===========

gilbert_core holds the quad (M1 to M4), the V-I pair (M5, M6) and the IF loads (RD1, RD2) of the SKY130 mixer. It is drawn by the Magic Tcl script layout/sky130A/gilbert_core.tcl, which ``make layout`` runs into build/sky130A/gilbert_core.gds. Every device is made by Magic's sky130 device generators, and every size is read from build/sky130A/sizes.tcl, so the layout follows the sizer without edits. The kit's finger_width budget (quad 4.5 um, vi 4 um since ebd9c57) sets the finger counts: at the sizes of ebd9c57 the quad has 12 fingers of 4.12 um at L = 0.15 um and the V-I pair 24 fingers of 3.64 um at L = 0.3 um, and the cell of d29b633 measures 43.67 x 31.06 um.

Floorplan
---------

The cell is mirror-symmetric about its vertical axis and enclosed by its own p+ guard ring (tap, licon, li and met1, tied to VSS). Two device rows hold all transistors, with the quad and the V-I pair side by side in each row. Above the rows lie a tap strip, the IFCP and IFCN buses, the interleaved load segments with a dummy segment at each side, and the VDD bus on met2.

The RF pins are on the left edge (RFP on met2, RFN on met4), LOP and LON are on the right edge on met2, and IFCP and IFCN leave at the top on met3. Each row ends in a dummy quad finger at each side, tied to VSS. The ring and a tap strip above row 1 tie the substrate.

Rows
----

A row is a chain of two-finger cells in which quad pairs and V-I pairs alternate. A quad pair shares its drain strip (IFCP or IFCN) between two fingers of different LO gates, and a V-I pair shares its VSS strip between an M5 and an M6 finger. Each outer strip of a quad pair (a quad source) faces the outer strip of the neighbouring V-I pair (a V-I drain) of the same net, TP or TN. The two strips keep their own contacts, and the diffusion, li and met1 between them are filled, so the V-I drain and the quad source are one diffusion. Magic's rc extraction then joins the two fingers through about 0.7 um of diffusion instead of through the licon rows of both strips (185 ohm a contact in the kit's extraction rules) and the metal between them.

From the left edge inwards, the left half of row 1 reads: quad pair M1 and M3 (drain IFCP), V-I pair M6 and M5, quad pair M2 and M4 (drain IFCN), V-I pair M6 and M5, and so on, six quad pairs and six V-I pairs at the sizes of ebd9c57. The right half is its mirror image with P and N exchanged (M1 with M4, M2 with M3, M5 with M6), and row 2 is row 1 with the same exchange, which puts the centroid of every device at the centre of the cell. The quad source at the outer end of each half row and the V-I drain at its centre have no partner and reach their net through metal only.

A V-I drain can share its diffusion with one quad finger only. While the LO holds one gate of a quad pair high, the current of the V-I fingers that face the other gate still flows through the contacts and the tracks, and this is most of the resistance that is left on tp and tn (Split of the loss).

The quad pairs are generated at L = 0.15 um, where the generator alternates the gate contacts of a two-finger cell, so one finger is contacted on top and the other at the bottom. A pair is flipped where needed so that its LOP finger is contacted on top and its LON finger at the bottom. Every V-I gate is contacted at both ends. The script refuses a V-I length under 0.26 um, where the generator would alternate those contacts, a quad length of 0.26 um or more, a V-I finger count other than twice the quad's, and fewer than 10 quad fingers (five strap slots a half row).

Gate buses
----------

Above and below each row the gate pads are joined outwards in three buses.

.. list-table::
   :header-rows: 1

   * - bus
     - layer and place
     - reached from the pads by
   * - RFN
     - met4, 0.8 um high over the V-I pads
     - a via1, via2 and via3 stack on each RFN pad
   * - RFP
     - met2, 0.8 um high, 0.2 um beyond the pad landings
     - a via1 and a met2 stub from each RFP pad
   * - LOP above the row, LON below
     - met1, 0.4 um high, 0.15 um beyond the RFP bus
     - a met1 stub from each quad pad

On the left, a met4 column joins the four RFN buses and a met3 column the four RFP buses through via2. On the right, two met3 columns join the LOP and the LON buses through a via1 and via2 stack each. The RFP pin lies on the upper RFP bus of row 2 and the RFN pin on the lower RFN bus of row 2, so neither RF pin is reached through a via.

Tracks and straps
-----------------

Each row is crossed by five horizontal met2 tracks within the height of the V-I diffusion, IFCN, TN, VSS, TP and IFCP from the bottom. Each strip, and each joined pair of strips, lands on the track of its net through a via1 over the full track height. The VSS tracks run out to the ring on both sides through via1. One met3 strap sits over each quad pair, in the order IFCP IFCP TP IFCN TN VSS VSS TP IFCP TN IFCN IFCN across the row at the sizes of ebd9c57 (the five inner slots of each half carry one net each, and further slots repeat the signal nets), and joins the tracks of its net in both rows through via2. The IF straps go on up to the IF buses. The two VSS straps go down to the bottom ring beside the VSS pin, where a met2 bar over the ring joins them to it through a row of via1.

.. list-table::
   :header-rows: 1

   * - item
     - rule
   * - joined strips
     - contacts 0.21 um apart, which is mcon.2 (0.19 um) with a margin, because Magic's full rules flag the two mcon columns at exactly 0.19 um. The 0.09 um between the two cells' diffusions is filled with ndiff, and li and met1 are filled between the strips
   * - met2 tracks
     - height shared by weight (IF 4, TP and TN 3, VSS 5) with 0.2 um spaces, under 2.9 um (m1.3ab, m2.3ab)
   * - via areas on tracks
     - at least 0.56 um high. With 0.49 um TP and TN tracks (weights of 2.5) the straps lost their via2 and LVS failed, most likely because Magic places the cuts of a via area on a grid
   * - strip landing
     - 0.29 um of met1 under each via1, because the generated strips (0.23 um) cannot enclose it
   * - gate pad landing
     - 0.38 um square, and 0.38 x 0.64 um on met3 under an RFN via3 (m3.6, 0.24 um²)
   * - met3 strap
     - 0.8 um
   * - side columns
     - 0.8 um wide, 0.3 um apart

Measurement
-----------

``make rc-core`` measures the core as drawn. It writes build/rc/extract.toml, a copy of signoff/mixer_sky130.toml with ``parasitics = "rc"`` on the gilbert_core [[cell]], runs ``signoff extract`` on it, splices the extracted subcircuit into a copy of design/sky130A/gilbert_mixer.spice in place of the schematic's gilbert_core (build/rc/gilbert_mixer.spice), and runs ``signoff sim ... --schematic`` on build/rc/mixer_sky130_rc.toml, whose ``schematic`` names the spliced netlist. The followers and the bias outside the core stay schematic. ``RC_BENCHES`` and ``RC_CORNER`` choose the testbenches and corners (default conversion at tt). The splice refuses an extracted file that is missing, holds no gilbert_core, has no ``.ends``, or lists the ports in another order than the schematic.

The loss is split by rerunning the conversion testbench with the extracted resistors of one group of nets set to 1 mOhm (``tclsh tools/rc_core.tcl -short NETS``, a resistor counts when both of its nodes lie on the named nets) or with every extracted capacitance set to zero (``-nocap``). The loss is the schematic's gain less the rc core's, both on the netlist of the same commit (``signoff sim signoff/mixer_sky130.toml conversion --corner tt,fs_hot_low --schematic``).

The runs from 9429895 on were made with tools/rc_core.tcl of 53b65a7, pinned to cores 4 and 5 with one ngspice thread each. For each layout, ``taskset -c 4,5 tclsh tools/rc_core.tcl -out build/rc/NAME/base -jobs 1 conversion`` extracted the core and ran it at tt, and every other figure was run on that extraction with ``taskset -c 4,5 tclsh tools/rc_core.tcl -out build/rc/NAME/TAG -jobs 1 -extracted build/rc/NAME/gilbert_core.spice OPTIONS conversion``, where OPTIONS is one of ``-short tn,tp``, ``-short RFP,RFN``, ``-nocap``, ``-short LOP,LON``, ``-short IFCP,IFCN``, ``-short VSS``, ``-short tn,tp,RFP,RFN,LOP,LON,IFCP,IFCN,VSS -nocap`` and ``-corner fs_hot_low``.

Split of the loss
-----------------

Each column gives the gain that the conversion testbench recovers at tt when one group of nets is idealised, on one extraction of each layout. The layout of 8e72e7c (quad 6 fingers of 8.23 um, V-I 12 fingers of 7.29 um) was measured with ``taskset -c 0,1``, the others as given under Measurement. 9429895 is that layout at the shorter fingers of the finger_width budget of quad 5 and vi 4.5 um, and d29b633 the paired rows at quad 4.5 and vi 4 um.

.. list-table::
   :header-rows: 1

   * - set to 1 mOhm
     - 8e72e7c
     - 9429895
     - d29b633
   * - nothing (rc gain)
     - 0.00 dB
     - 0.91 dB
     - 1.37 dB
   * - tn, tp (V-I drains to quad sources)
     - 0.71 dB
     - 0.71 dB
     - 0.38 dB
   * - RFP, RFN (V-I gates)
     - 0.45 dB
     - 0.22 dB
     - 0.11 dB
   * - every capacitance zero (``-nocap``)
     - 0.21 dB
     - 0.19 dB
     - 0.20 dB
   * - LOP, LON (quad gates)
     - 0.24 dB
     - 0.02 dB
     - 0.01 dB
   * - IFCP, IFCN
     - 0.12 dB
     - 0.04 dB
     - -0.02 dB
   * - VSS
     - -0.01 dB
     - 0.02 dB
     - -0.03 dB
   * - all of the above, and every capacitance zero
     - 1.62 dB
     - 1.16 dB
     - 0.63 dB
   * - schematic less rc core (the loss)
     - 1.68 dB
     - 1.20 dB
     - 0.77 dB

In the layouts of 8e72e7c and 9429895 the quad source and the V-I drain were separate strips, each tied to the metal through one licon row, so every finger's current crossed two licon rows. The paired rows of 94f12f5 join them in the diffusion, which cut the mean resistance from the V-I drains to the quad sources from 4.8 to 1.3 ohm (equal currents in every finger, computed from the extracted resistors) and the tn, tp share of the loss from 0.71 to 0.40 dB. What is left comes from the switching: with one LO gate high, the current of the V-I fingers that face the other gate crosses both licon rows, through 1.9 to 3.1 ohm at d29b633. The remaining gate loss falls with the finger length, and LO, IF and VSS resistance no longer matter.

Nearly all of the capacitance share sits on the quad's common source nodes. On the extraction of 94f12f5, setting only the capacitors on tp and tn to zero recovered 0.21 dB of the 0.22 dB of ``-nocap``, and setting those on RFP and RFN to zero 0.01 dB (copies of the extracted file with those capacitors set to 0, run with ``-extracted``). Each of tp and tn carries about 70 fF of wiring capacitance at d29b633, 26 fF of it to VSS and 30 fF to the IF nets, against 57 to 61 fF on 9429895.

Attempts
--------

Every attempt was drawn by the script of the named commit at the sizes of the named kit budget. From 9429895 on, each passed DRC (KLayout and Magic) and LVS in ``signoff run signoff/mixer_sky130.toml --only drc,lvs``, and d29b633 also passed PEX in the full ``signoff run signoff/mixer_sky130.toml``. The device count is the number of X cards in the extracted core (transistors with their dummies, and load segments), and the resistor count gives the total and, in parentheses, those between pieces of VSS.

.. list-table::
   :header-rows: 1

   * - commit, change
     - finger_width (quad, vi)
     - schematic, tt
     - rc core, tt
     - loss, tt
     - schematic, fs_hot_low
     - rc core, fs_hot_low
     - loss, fs_hot_low
     - devices
     - resistors (VSS)
   * - 8e72e7c, quad pairs and V-I units in separate rows
     - 10, 9
     - 1.68 dB
     - 0.00 dB
     - 1.68 dB
     - -2.79 dB
     - -4.31 dB
     - 1.52 dB
     - 60
     - 5376 (4982)
   * - 9429895, the same layout at shorter fingers
     - 5, 4.5
     - 2.11 dB
     - 0.91 dB
     - 1.20 dB
     - -2.82 dB
     - -4.05 dB
     - 1.22 dB
     - 92
     - 6085 (5401)
   * - 94f12f5, paired rows, V-I drains joined to quad sources in the diffusion
     - 5, 4.5
     - 2.11 dB
     - 1.22 dB
     - 0.90 dB
     - -2.82 dB
     - -3.85 dB
     - 1.03 dB
     - 90
     - 3059 (2413)
   * - ebd9c57, paired rows at shorter fingers, RFN pin through via arrays (b551f78)
     - 4.5, 4
     - 2.14 dB
     - 1.33 dB
     - 0.81 dB
     - -2.58 dB
     - -3.54 dB
     - 0.96 dB
     - 106
     - 4091 (3271)
   * - d29b633, RFN pin on its met4 bus, 0.8 um side columns
     - 4.5, 4
     - 2.14 dB
     - 1.37 dB
     - 0.77 dB
     - -2.58 dB
     - -3.50 dB
     - 0.92 dB
     - 106
     - 3825 (2976)
   * - d29b633 drawn at the shorter budget of 9429895 (a working tree, not committed)
     - 5, 4.5
     - 2.11 dB
     - 1.29 dB
     - 0.83 dB
     - -2.82 dB
     - -3.79 dB
     - 0.97 dB
     - 90
     - 3414 (2770)

The split of 94f12f5 was tn, tp 0.40 dB, RFP, RFN 0.22 dB, capacitance 0.22 dB, LOP, LON 0.03 dB, IFCP, IFCN -0.01 dB and VSS -0.02 dB (1.98 dB with all of them), and that of ebd9c57 0.38, 0.15, 0.21, 0.01, -0.02 and -0.03 dB (2.00 dB). At ebd9c57 the RFN gates saw 16.4 ohm from their pin against 12.6 ohm for RFP, because the RFN pin reached its column through two-cut via2 and via3 arrays, and d29b633 puts the pin on the met4 bus itself (11.0 and 12.0 ohm).

The schematic figures of README.md and signoff/pending were rerun at the sizes of ebd9c57 (``signoff sim signoff/mixer_sky130.toml BENCH --schematic``), and the rc rows of d29b633 at the six corners are given in section Rows on the reduced netlist.

The last row was drawn to see whether the longer fingers keep the quad's VGS - VT window over the corner sweep (Corner sweep, section Findings). They do not (27.4 mV over the window against 13.5 mV at d29b633), so d29b633 stands. Its DRC and LVS were not run.

The gain row's bar for the rc core, at least -3 dB at the worst corner, is missed by 0.50 dB at fs_hot_low. The schematic reads -2.58 dB there, so the loss at that corner would have to stay under 0.42 dB. A schematic with more gain was tried through the sizer and missed the sink trough in the sweep or the IIP3 row (Sizing, section Wiring of the drawn core). What is left of the loss on tn and tp (0.38 dB) and in their capacitance (0.20 dB) is set by the one quad finger that a V-I drain can share its diffusion with.

The shorter fingers cost simulation time. Two conversion runs side by side on cores 4 and 5 took 138 s each on 9429895 (92 devices) and 141 s on 94f12f5 (90 devices, half the resistors), against 83 core-seconds for the 60 devices of 8e72e7c. A conversion run of d29b633 (106 devices) took 249 core-seconds beside one other run. The split runs of ebd9c57 and d29b633 shared the two cores with up to three other runs, so their times are not given.

The rc core against the schematic
---------------------------------

The figures of this section are those of the layout of 8e72e7c at the sizes of b8b6b94, and were not rerun on the paired rows. At tt, on the layout of 8e72e7c, with ``make rc-core RC_BENCHES="conversion compression"`` and ``tclsh tools/rc_core.tcl -extracted build/rc/gilbert_core.spice twotone ifband``, against ``signoff sim signoff/mixer_sky130.toml BENCH --corner tt --schematic``:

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
   * - ``-reduce VSS -exact``
     - the resistor network of VSS is eliminated onto the pieces under device current and kept exactly, one resistor between every two pieces and one from each piece to the port
   * - ``-quick``
     - the compression and two-tone testbenches run in their short forms (below)
   * - ``-klu``
     - the run's own configuration gets ``[spice] options = "klu"``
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

The paired rows of d29b633 extract VSS to fewer pieces (section VSS of the paired rows). The gain of the core of 8e72e7c rises by 1 dB near -9 dBm before it falls. The short compression form skips those levels, which is safe because a rise is never read as compression.

The cost on the paired rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The layout of d29b633 extracts to 106 devices, 155 capacitors and 3825 resistors, and ``-reduce VSS`` leaves 898 resistors over 48 pieces under device current. Its mutual resistances spread up to 23.1 ohm about the 1.374 ohm hub, against 0.31 ohm on 8e72e7c, so the hub fits less well. The full rc netlist at tt was run as the reference with tools/rc_core.tcl of fea94fb: conversion (with the extraction) pinned to cores 2 and 3, and the short two-tone and compression forms, ifband and the 30 feedthrough samples with ``signoff sim CONFIG BENCH --corner tt --schematic`` on a copy of the rc configuration with ``patience = 4``, each bench on a core of its own and the samples on three cores.

.. list-table::
   :header-rows: 1

   * - netlist and testbenches on d29b633
     - core-seconds
     - difference against the full rc netlist at tt
     - outcome
   * - full rc, tt only
     - conversion 235, twotone (short form) 1615, compression (short form) 1546, ifband 1114, feedthrough 7460 for 30 samples
     - reference
     - tt alone costs 200 core-minutes
   * - hub, short forms, the whole set (``-reduce VSS -quick``)
     - 5459 (91 core-minutes), pinned to cores 2 and 3
     - gain -0.079 dB, current -0.003 dB, IIP3 -0.026 dB, P1dB +0.061 dB, IF bandwidth -0.001 dB, feedthrough samples from -0.322 dB (sample 4) to +1.091 dB (sample 10, at -87 dBm), the worst sample -0.101 dB
     - misses the cost by three times, and the feedthrough tolerance
   * - VSS eliminated exactly onto the 48 pieces (``-reduce VSS -exact``, b239ee2), conversion at tt
     - 103, on a core shared with a feedthrough run
     - gain +0.012 dB
     - 2025 resistors, no faster than the hub

The whole set on the full netlist would take over ten core-hours. The shorter fingers that bring the gain loss under 1 dB give 106 devices instead of 60, and the hub-reduced set costs 3.2 times what it cost on 8e72e7c.

KLU was tried once more, on the hub-reduced netlist of 8e72e7c with the short forms (``-reduce VSS -quick -klu``, fe511d9, the whole set pinned to cores 0 and 1). The set took 889 core-seconds, against 1697 with the default solver, and every figure at tt stayed within 0.083 dB of the full netlist (gain and feedthrough compared by ``-against``, IIP3 -0.026 dB, P1dB -0.036 dB and IF bandwidth +0.001 dB by reading the values). But twotone and compression stopped at ss_cold_low at the first step of their second transient, after ``alterparam`` and ``reset`` ("Timestep too small", node vdd_wire), so those two rows were not measured there. ``options = "klu itl4=100"`` stopped at the same step.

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
Rows of the paired rows
~~~~~~~~~~~~~~~~~~~~~~~

The rc core of d29b633 at the six corners, beside the schematic at the same sizes. The rc figures come from the hub-reduced netlist with the short forms (``taskset -c 2,3 /usr/bin/time sh -c '...'`` around the two commands at the head of this section with ``-out build/rc/hubnew -extracted build/rc/fullnew/conversion/gilbert_core.spice`` and without ``-against``, with tools/rc_core.tcl of fea94fb), and the schematic figures from ``signoff sim signoff/mixer_sky130.toml BENCH --schematic``. At tt the reduced netlist reads within 0.08 dB of the full one on every row but the feedthrough, whose worst sample lies 0.10 dB under the full netlist's (section Cost and accuracy).

.. list-table::
   :header-rows: 1

   * - corner
     - gain, schematic / rc (dB)
     - IIP3, schematic / rc (dBm)
     - P1dB, schematic / rc (dBm)
     - IF bandwidth, schematic / rc (MHz)
     - current, rc (mA)
   * - tt
     - 2.14 / 1.29
     - -0.81 / -0.14
     - -3.52 / -3.48
     - 1009 / 787
     - 9.96
   * - ss_hot_low
     - 0.24 / -0.92
     - 1.68 / 3.46
     - -4.16 / -4.10
     - 771 / 611
     - 7.51
   * - ss_cold_low
     - 0.91 / -0.01
     - -1.44 / -1.33
     - -3.29 / -3.36
     - 1176 / 907
     - 9.53
   * - ff_cold_high
     - 4.94 / 4.18
     - -0.86 / -1.22
     - -4.47 / -4.18
     - 1326 / 1008
     - 12.71
   * - sf_hot_low
     - -1.55 / -2.30
     - 0.39 / 1.79
     - -2.07 / -2.16
     - 1104 / 863
     - 9.50
   * - fs_hot_low
     - -2.58 / -3.56
     - 1.19 / 2.23
     - -0.58 / -0.98
     - 1104 / 847
     - 9.64

Every row of the specification holds on the rc core. The gain is lowest at fs_hot_low (-3.56 dB, 0.44 dB over the -4 dB row), IIP3 at ss_cold_low (-1.33 dBm, 1.67 dB of margin), P1dB at ff_cold_high (-4.18 dBm) and the IF bandwidth at ss_hot_low (611 MHz). The IIP3 of the rc core is higher than the schematic's wherever its gain is lower. The 30 feedthrough samples at tt lie from -86.74 to -46.65 dBm (worst at sample 23), against -82.35 to -44.80 dBm on the schematic.

VSS of the paired rows
~~~~~~~~~~~~~~~~~~~~~~

In the paired rows every V-I source strip is shared by an M5 and an M6 finger, and the VSS tracks of both rows reach the ring on both sides and, through two met3 straps and a row of via1, the ring beside the VSS pin. On d29b633 the mean resistance from the V-I sources to the VSS port is 1.9 ohm against 3.1 ohm on 9429895 (equal currents in every source, from the extracted resistors), and 2976 of the 3825 extracted resistors lie on VSS against 5401 of 6085. ``-merge VSS`` leaves 849 resistors.

The compression testbench was run at tt on the extraction of d29b633 with ``taskset -c 4,5 tclsh tools/rc_core.tcl -out build/rc/comp/full -jobs 1 -extracted build/rc/a4/gilbert_core.spice compression``, the same with ``-out build/rc/comp/merged -merge VSS``, and on the schematic with ``signoff sim signoff/mixer_sky130.toml compression --corner tt --schematic``. The two rc runs were started side by side with other runs on cores 4 and 5. The merged run took 432 core-seconds. The full run stopped at the 30-minute time-out of ``signoff sim`` after 924 core-seconds, with the reference and four levels (up to -18 dBm) of the fifteen transients that the merged run needed, so its P1dB was not measured. Up to -18 dBm its gain deviations from the small-signal gain lie within 0.001 dB of the merged run's (0.117 against 0.118 dB at -18 dBm).

.. list-table::
   :header-rows: 1

   * - figure at tt
     - schematic
     - full rc
     - VSS merged
   * - P1dB
     - -3.52 dBm
     - not measured
     - -3.32 dBm
   * - gain at -30 dBm
     - 2.14 dB
     - not printed
     - 1.35 dB
   * - deviation at -18 dBm
     - +0.12 dB
     - +0.12 dB
     - +0.12 dB
   * - gain at -6 dBm
     - 2.27 dB
     - not reached
     - 1.56 dB
   * - gain at -3 dBm
     - 0.80 dB
     - not reached
     - 0.14 dB

