set models {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models}
set osdi {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi}

# The LO termination is opened by cutting the multiplier of NR1, because the
# rsil subcircuit holds it as an r3_cmc element with no resistance parameter.
# A multiplier of 1e-4 takes the 100 ohm termination to 1 Mohm.
set probes [dict create \
    nmos_vth {@n.{instance}.nsg13_lv_nmos[vth]} \
    nmos_vdsat {@n.{instance}.nsg13_lv_nmos[vdss]} \
    mos_current {@n.{instance}.n{model}[ids]} \
    mos_vdsat {@n.{instance}.n{model}[vdss]} \
    poly_open {@n.{instance}.nr1[m] = 1e-4}]

# highest drain-source voltage of the low-voltage MOS, from the header of the
# Low Voltage (lv) MOS Transistors section of the SG13G2 ngspice MOS corner library
set supplyRating {volts 1.5 source "the SG13G2 ngspice model library, Low Voltage (lv) MOS Transistors, maximum drain-source voltage"}

# The own feedthrough target, in dBm for the worst of 30 mismatch samples at
# tt, lies 3 dB over the clean worst and 3 dB under the worst with XM1
# narrowed (doc/benches.rst).
set targets {lo_feedthrough -38.6}

dict create \
    pdk ihp-sg13g2 \
    limits signoff/mixer_sg13g2.limits.toml \
    signoff signoff/mixer_sg13g2.toml \
    spiceinit [join [list \
        "osdi '$osdi/psp103.osdi'" \
        "osdi '$osdi/psp103_nqs.osdi'" \
        "osdi '$osdi/r3_cmc.osdi'" \
        "osdi '$osdi/mosvar.osdi'"] \n] \
    header [dict create \
        process {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs} \
        res {typ res_typ bcs res_bcs wcs res_wcs} \
        cap {typ cap_typ bcs cap_bcs wcs cap_wcs} \
        lines [join [list \
            ".lib $models/cornerMOSlv.lib {process}" \
            ".lib $models/cornerRES.lib {res}" \
            ".lib $models/cornerCAP.lib {cap}"] \n]] \
    nmos [dict create \
        model sg13_lv_nmos \
        line "xdut d g 0 b sg13_lv_nmos w={w}u l={l}u ng=1" \
        op @n.xdut.nsg13_lv_nmos \
        saved {ids gm gds cgg cgsol cgdol vth vdss} \
        fields {id ids gm gm gds gds cgg {cgg cgsol cgdol} vth vth vdsat vdss} \
        width 10 \
        lengths {0.13 0.15 0.3 0.5 1} \
        vgs {0.1 1.3 0.05} \
        vds {0.025 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.9 1.2} \
        vsb {0 0.25 0.5 0.8}] \
    resistors [dict create \
        rsil [dict create \
            line "xdut r 0 0 rsil w={w}u l={l}u" \
            roles {load} \
            widths {0.5 1 2} \
            lengths {5 20}] \
        rhigh [dict create \
            line "xdut r 0 0 rhigh w={w}u l={l}u" \
            roles {bias} \
            widths {0.5 1} \
            lengths {5 20}]] \
    budget {
        vi_length 0.13 quad_length 0.13 follower_length 0.15 sink_length 0.3
        follower_current 3.2e-3 follower_gain 0.65 output_dc 0.28 if_drop 0.3
        vi_overdrive 0.22 core_current 0.8e-3 vi_triode_margin 0.07 quad_overdrive 0.025
        core_gain 0.8267 wiring_resistance {source 0 gate 0} drain_cap_per_um 0.8e-15 wiring_cap 50e-15 sink_vdsat 0.137
        reference_current 50e-6 reference_sense_length 1 reference_sense_width 20 reference_branches 6
        bias_resistance 10e3 bias_width 0.5 load_width 1 load_segments 2
        poly_width {termination 1 damping 2} damping_resistance 10 resistor_min_length 0.5
        resistors {load rsil bias rhigh termination rsil damping rsil}
        finger_width {quad 6 vi 9 follower 8 sink 10 replica 5}
        fixed {
            XMP1 {w 16 l 1 nf 2} XMP2 {w 16 l 1 nf 2} XMR2 {w 4 l 0.5 nf 1}
            XCC {w 22 l 22}
            XMS2 {w 0.3 l 8 nf 1} XMS3 {w 1 l 1 nf 1} XMS1 {w 1 l 0.5 nf 1}
            XMP3 {w 16 l 1 nf 2 count 2} XMP4 {w 16 l 1 nf 2} XMP5 {w 16 l 1 nf 2}
            XCD {w 150 l 4 nf 15 count 4} XCB1 {w 20 l 20} XCB2 {w 20 l 20}
        }
    } \
    netlist [dict create \
        nmos "{name} {a} {b} {c} {d} sg13_lv_nmos w={w}u l={l}u ng={nf}" \
        pmos "{name} {a} {b} {c} {d} sg13_lv_pmos w={w}u l={l}u ng={nf}" \
        pmos_long "{name} {a} {b} {c} {d} sg13_lv_pmos w={w}u l={l}u ng={nf}" \
        load "{name} {a} {b} VSS rsil w={w}u l={l}u" \
        bias "{name} {a} {b} VSS rhigh w={w}u l={l}u" \
        poly "{name} {a} {b} VSS rsil w={w}u l={l}u" \
        mim "{name} {a} {b} cap_cmim w={w}u l={l}u"] \
    probes $probes \
    supply_rating $supplyRating \
    targets $targets \
    res_corners {typ bcs wcs} \
    res_temps {-40 27 125}
