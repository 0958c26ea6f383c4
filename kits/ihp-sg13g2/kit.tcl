set models {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models}
set osdi {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi}

dict create \
    pdk ihp-sg13g2 \
    limits signoff/mixer_sg13g2.limits.toml \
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
    netlist [dict create \
        nmos "{name} {a} {b} {c} {d} sg13_lv_nmos w={w}u l={l}u ng={nf}" \
        pmos "{name} {a} {b} {c} {d} sg13_lv_pmos w={w}u l={l}u ng={nf}" \
        pmos_long "{name} {a} {b} {c} {d} sg13_lv_pmos w={w}u l={l}u ng={nf}" \
        load "{name} {a} {b} VSS rsil w={w}u l={l}u" \
        bias "{name} {a} {b} VSS rhigh w={w}u l={l}u" \
        poly "{name} {a} {b} VSS rsil w={w}u l={l}u" \
        mim "{name} {a} {b} cap_cmim w={w}u l={l}u"] \
    res_corners {typ bcs wcs} \
    res_temps {-40 27 125}
