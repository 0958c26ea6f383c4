Device and resistor tables
==========================

The sizer reads every device figure from tables that cocmix builds with ngspice. ``bin/cocmix tables KIT`` writes them into build/tables/KIT/, ``make tables`` does so for both kits, and ``bin/cocmix size`` builds a missing table of its own corners before it reads it. The tables are rebuilt in well under a minute (section Figures), so they are not committed. A table is rebuilt when it is older than kits/KIT/kit.tcl or cocmix/tables.tcl.

Each run of ngspice has its own folder under build/runs/tables/KIT/ and runs one model thread (``set num_threads=1`` in the folder's .spiceinit). ngspice otherwise evaluates models on several threads, and two such runs pinned to two cores took 40 s where they take 0.3 s on one thread each. The .spiceinit also carries the kit's own lines (``spiceinit`` of kits/KIT/kit.tcl). On SKY130 these are ``set ngbehavior=hsa`` and ``set ng_nomodcheck``, as in the kit's own ngspice start-up file, because without the HSPICE compatibility mode a multi-finger device reads its width differently and the conversion gain of the block came out 0.30 dB low (:doc:`sizing`, section Own runs). The one-finger devices of the tables read the same either way, so the sizes did not move when the lines were added. The runs are shared out over as many workers as the machine has cores (``-jobs N`` sets another count). A run counts only when its log ends with the deck's last echo and holds no error.

Device tables
-------------

``cocmix tables`` writes one table for each process and temperature that a locked corner uses, and one for tt at 27 C (nmos_PROCESS_TEMP.tsv, with m for a minus sign and p for a decimal point). ``cocmix size`` adds the tables of its own corners (tt at the typical temperature and ss at both ends of the spec's temperature range) when a spec asks for other temperatures. The device is the kit's core NMOS (sky130_fd_pr__nfet_01v8, sg13_lv_nmos) at W = 10 um in one finger, with the source grounded and the body at -VSB.

.. list-table::
   :header-rows: 1

   * - sweep
     - sky130A
     - ihp-sg13g2
   * - L (um)
     - 0.15, 0.3, 0.5, 1
     - 0.13, 0.15, 0.3, 0.5, 1
   * - VSB (V)
     - 0, 0.25, 0.5, 0.8
     - 0, 0.25, 0.5, 0.8
   * - VDS (V)
     - 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.7, 0.9, 1.2, 1.8
     - 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.9, 1.2
   * - VGS (V)
     - 0.2 to 1.8 in 0.05
     - 0.1 to 1.3 in 0.05

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - l_um, vsb, vds, vgs
     - the bias point
   * - id_w
     - drain current per um of width (A/um)
   * - gm_id, gds_id
     - gm/ID and gds/ID (1/V)
   * - ft_hz
     - gm/(2 pi Cgg), with Cgg the model's gate capacitance (on SG13G2 the PSP cgg plus the gate overlaps cgsol and cgdol)
   * - vdsat, vth
     - the model's own VDSAT and VT (BSIM4 vdsat and vth on SKY130, PSP vdss and vth on SG13G2)
   * - cgg_w
     - total gate capacitance per um (F/um), gate driven, every other terminal held still
   * - cgs_w, cgd_w
     - gate-source and gate-drain capacitance per um, the gate current for a driven source or drain
   * - cdd_w, css_w
     - drain and source capacitance to all other terminals per um, overlap and junction included

The capacitances come from a run of their own for each length and corner. At every tabled bias an .ac run at 100 MHz drives the gate of one copy of the device, the drain of a second and the source of a third, and each capacitance is the imaginary part of a terminal current over 2 pi f. This reads what the simulator stamps, overlap, fringe and junction included, in the same way on both models. The operating-point values of the models are not used, because ngspice's BSIM4 cgs and cgd leave the overlap out, its junction capacitances are separate figures (capbd, capbs), and PSP names them otherwise. On SKY130 the summed operating-point values came within 0.03 % (cdd) to 1.8 % (css) of the .ac figures at one bias.

The copies are written in the kit's netlist form (``netlist nmos`` of kits/KIT/kit.tcl) with 20 fingers of the table width. On SG13G2 the per-um gate-drain capacitance depends on the finger count: at L = 0.13 um, VDS 0.9 V and VGS 0.45 V it read 0.575 fF/um in one finger of 10 um, 0.476 in two fingers of 5 um, 0.392 in twelve (70.08 um) and 0.377 in 120 (700.8 um), and the drain capacitance 0.886, 0.650, 0.566 and 0.551 fF/um. Twenty fingers put the table within 2 % of the twelve-finger quad. On SKY130 the schematic gives no drain or source area, so the junction is the gate-edge sidewall alone, which scales with the width and not with the fingers. A drawn layout adds the diffusion areas that the extraction reports.

``::cocmix::tables::device_caps TABLE LENGTH VSB VDS VGS WIDTH`` returns cgg, cgs, cgd, cdd and css of a device of the given width in F. The capacitances are interpolated linearly.

Figures are interpolated linearly in VGS, VDS and VSB at a tabled length, with ID/W and gds/ID interpolated as logarithms. A length between two tabled ones is refused, because the drain current interpolated in length read 3 % low at 0.4 um on SKY130 and 10 % low at 0.2 um on SG13G2. A bias outside the sweep is refused. At an off-grid point (tests/tables.test) ID/W, gm/ID, ft, VDSAT and VT lie within 1 % of a direct operating point, and gds/ID reads 4.0 % (SKY130) and 2.1 % (SG13G2) high, which stand as listed misses of the suite. The five capacitances of the twelve-finger quad switch of each shipped netlist lie within 2.1 % of a direct .ac near its quiescent point, and the suite holds them to 5 %.

A table whose header lacks a column, or whose row holds something other than a number, is refused with the file, the line and the column named.

Resistor tables
---------------

resistors.tsv gives the sheet resistance per drawn square and the end resistance of each resistor at each of its widths, at every resistor corner and at -40, 27 and 125 C. Both are fitted from two lengths with R = rsh L / W + rend. The same run reads the capacitance to the substrate at one end with the other end grounded, from an .ac run at 100 MHz, fitted as C = clen L + cend (columns clen_f_um and cend_f). This is what the IF node sees of a load segment whose far end is on VDD. res_high_po puts half its poly-to-substrate capacitance at each end, and rsil models an area and perimeter capacitance at each terminal. At the typical corner and 27 C a 2.85 x 6.11 um res_high_po segment holds 1.24 fF at its end and a 1 x 58.35 um rsil segment 4.06 fF, within 0.5 % of a direct .ac of the netlist's own instance.

.. list-table::
   :header-rows: 1

   * - kit
     - resistor
     - role
     - widths (um)
     - lengths (um)
   * - sky130A
     - sky130_fd_pr__res_high_po
     - IF loads, bias resistors
     - 0.35, 0.69, 1.41, 2.85, 5.73
     - 5, 20
   * - sky130A
     - sky130_fd_pr__res_generic_po
     - LO termination, supply damping
     - 1, 5
     - 2, 8
   * - ihp-sg13g2
     - rsil
     - IF loads
     - 0.5, 1, 2
     - 5, 20
   * - ihp-sg13g2
     - rhigh
     - bias resistors
     - 0.5, 1
     - 5, 20

At the typical corner and 27 C, rsil at 1 um reads 6.86 ohm per square against the kit's 7.0, and res_high_po at 2.85 um 325 ohm against the kit's 325.

Figures
-------

From ``tclsh tools/table_report.tcl`` on the tables in build/tables/. The V-I device is biased at VGS - VT = 0.3 V and VSB = 0, at the VDS of the budget. The follower is 192/0.15 um at 3.5 mA.

.. list-table::
   :header-rows: 1

   * - kit, corner
     - V-I L, VDS
     - VT, VDSAT at VGS - VT = 0.3 V
     - follower VGS at VSB = 0, 0.5 V
   * - sky130A, tt 27 C
     - 0.3 um, 0.15 V
     - 0.651 V, 0.213 V
     - 0.766 V, 0.828 V (VDS 1.4 V)
   * - sky130A, ss -40 C
     - 0.3 um, 0.15 V
     - 0.729 V, 0.188 V
     - 0.841 V, 0.913 V (VDS 1.4 V)
   * - ihp-sg13g2, tt 27 C
     - 0.13 um, 0.08 V
     - 0.419 V, 0.267 V
     - 0.514 V, 0.564 V (VDS 0.9 V)
   * - ihp-sg13g2, ss -40 C
     - 0.13 um, 0.08 V
     - 0.488 V, 0.244 V
     - 0.602 V, 0.650 V (VDS 0.9 V)

A full build (``taskset -c 0-2 bin/cocmix tables KIT``, three runs at once) took 16.6 to 20.3 s for sky130A and 19.2 to 21.8 s for ihp-sg13g2 at e850dde and 382407f, on a machine that other simulations shared. Most of it is the capacitance runs, about 0.9 s each on one core against 0.2 s for an operating-point sweep. Without them the SKY130 build took 4.7 s in the same way at 3d80b58.
