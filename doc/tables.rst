Device and resistor tables
==========================

The sizer reads every device figure from tables that cocmix builds with ngspice. ``bin/cocmix tables KIT`` writes them into build/tables/KIT/, ``make tables`` does so for both kits, and ``bin/cocmix size`` builds a missing table of its own corners before it reads it. The tables are rebuilt in about 3 s, so they are not committed. A table is rebuilt when it is older than kits/KIT/kit.tcl or cocmix/tables.tcl.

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

Figures are interpolated linearly in VGS, VDS and VSB at a tabled length, with ID/W and gds/ID interpolated as logarithms. A length between two tabled ones is refused, because the drain current interpolated in length read 3 % low at 0.4 um on SKY130 and 10 % low at 0.2 um on SG13G2. A bias outside the sweep is refused. At an off-grid point (tests/tables.test) ID/W, gm/ID, ft, VDSAT and VT lie within 1 % of a direct operating point, and gds/ID reads 4.0 % (SKY130) and 2.1 % (SG13G2) high, which stand as listed misses of the suite.

Resistor tables
---------------

resistors.tsv gives the sheet resistance per drawn square and the end resistance of each resistor at each of its widths, at every resistor corner and at -40, 27 and 125 C. Both are fitted from two lengths with R = rsh L / W + rend.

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

A full build took 2.3 s (sky130A) and 3.0 s (ihp-sg13g2) on eight cores with eight runs at once, and 3.4 s and 6.6 s pinned to two cores with two runs.
