Bias survivors of the fourth review
===================================

The random draw of netlist changes in the fourth review left four survivors, all in the bias network of gilbert_mixer on SKY130. Each changes a branch current that no row of the specification reads. This record gives the runs of the operating-point check (Region check, section Operating point) on each of them. The conversion, two-tone and other testbenches were not run again on these copies, so the draw's figures below are quoted from the review.

Runs
----

Each copy is design/sky130A/gilbert_mixer.spice of f950625 (unchanged since 3d50721) with one width edited and nothing else. The copies were made under /tmp and are not committed.

.. list-table::
   :header-rows: 1

   * - change
     - patched line
     - figures of the review's draw
   * - XMP3B at half width
     - ``XMP3B NB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2``
     - gain at fs_hot_low -3.10 dB (shipped -2.58 dB), supply current at tt 8.46 mA (shipped 10.08 mA)
   * - XMP2 at twice its width
     - ``XMP2 RA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2``
     - supply current at tt 10.49 mA
   * - XMP2 at half width
     - ``XMP2 RA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2``
     - supply current at tt 9.65 mA
   * - XCDD at half width
     - ``XCDD VSS DCP VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=4 nf=15``
     - no figure moved

Each copy went through ``::cocmix::oppoint::check`` at f950625 with the shipped sizes and spec, at tt, 27 C and 1.8 V, from the project folder and pinned to two cores:

    lappend auto_path .
    package require cocmix
    set kit [::cocmix::kit::load [pwd] sky130A]
    set spec [::cocmix::spec::load [pwd] [file join [pwd] specs sky130A.tcl]]
    set sized [::cocmix::size::read $kit $spec specs/sky130A.tcl]
    ::cocmix::oppoint::check $kit $sized $spec COPY FOLDER specs/sky130A.tcl [::cocmix::spec::digest $spec]

Figures
-------

Currents in uA from oppoint.tsv of each run, with the deviation from the intended current. The shipped row is ``bin/cocmix sim specs/sky130A.tcl`` at f950625.

.. list-table::
   :header-rows: 1

   * - netlist
     - XMP1, XMR2 (50)
     - XMP2, XMR1 (50)
     - XMP3B (50)
     - XM9 (100)
     - XM10, XM11 (3499.9)
     - check
   * - shipped
     - 47.14, -5.7 %
     - 30.88, -38.2 %
     - 48.48, -3.0 %
     - 96.96, -3.0 %
     - 3518.0, +0.5 %
     - passes, XMP2 and XMR1 listed
   * - XMP3B at half width
     - 47.15, -5.7 %
     - 30.95, -38.1 %
     - 25.49, -49.0 %
     - 74.04, -26.0 %
     - 2704.4, -22.7 %
     - fails on XMP3B, XM9, XM10 and XM11
   * - XMP2 at twice its width
     - 49.47, -1.1 %
     - 49.70, -0.6 %
     - 50.80, +1.6 %
     - 101.61, +1.6 %
     - 3664.8, +4.7 %
     - fails, the listed rows of XMP2 and XMR1 are met
   * - XMP2 at half width
     - 44.73, -10.5 %
     - 17.42, -65.2 %
     - 46.06, -7.9 %
     - 92.13, -7.9 %
     - 3364.0, -3.9 %
     - passes, XMP2 and XMR1 listed
   * - XCDD at half width
     - 47.14, -5.7 %
     - 30.88, -38.2 %
     - 48.48, -3.0 %
     - 96.96, -3.0 %
     - 3518.0, +0.5 %
     - passes, the table equals the shipped one

Doubled sink mirror
-------------------

The fault mirror_ratio_doubled of the sign-off configurations (XM10 and XM11 written at twice the width and fingers of the sizes) was applied to a copy of the project at 8db24cd, whose netlist was written with ``bin/cocmix netlist`` and run with ``signoff sim signoff/mixer_sky130.toml conversion --schematic -j 2`` in that copy. The supply current read 16.20 mA at tt and 20.97 mA at ff_cold_high (shipped 12.88 mA), over the 16 mA row at both. The same run of the SG13G2 configuration read 19.61 mA at fs_hot_low. The operating-point check at f950625 on the SKY130 copy fails on XM10 and XM11 at 6942.9 uA, +98.4 %.
