set continuous {$PDK_ROOT/sky130A/libs.tech/combined/continuous}

dict create \
    pdk sky130A \
    limits signoff/mixer_sky130.limits.toml \
    spiceinit {} \
    header [dict create \
        process {tt tt ss ss ff ff sf sf fs fs} \
        res {typ nom low low high high} \
        cap {typ nom low low high high} \
        lines [join [list \
            ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
            ".include $continuous/parameters_fet_{process}.spice" \
            ".include $continuous/parameters_res_{res}.spice" \
            ".include $continuous/parameters_cap_{cap}.spice" \
            ".include $continuous/models_global.spice" \
            ".include $continuous/models_fet.spice" \
            ".include $continuous/models_resistors.spice" \
            ".include $continuous/models_capacitors.spice" \
            {.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice}] \n]] \
    nmos [dict create \
        model sky130_fd_pr__nfet_01v8 \
        line "xdut d g 0 b sky130_fd_pr__nfet_01v8 w={w} l={l} nf=1" \
        op @m.xdut.msky130_fd_pr__nfet_01v8 \
        saved {id gm gds cgg vth vdsat} \
        fields {id id gm gm gds gds cgg cgg vth vth vdsat vdsat} \
        width 10 \
        lengths {0.15 0.3 0.5 1} \
        vgs {0.2 1.8 0.05} \
        vds {0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.7 0.9 1.2 1.8} \
        vsb {0 0.25 0.5 0.8}] \
    resistors [dict create \
        sky130_fd_pr__res_high_po [dict create \
            line "xdut r 0 0 sky130_fd_pr__res_high_po w={w} l={l}" \
            roles {load bias} \
            widths {0.35 0.69 1.41 2.85 5.73} \
            lengths {5 20}] \
        sky130_fd_pr__res_generic_po [dict create \
            line "xdut r 0 sky130_fd_pr__res_generic_po w={w} l={l}" \
            roles {termination damping} \
            widths {1 5} \
            lengths {2 8}]] \
    netlist [dict create \
        nmos "{name} {a} {b} {c} {d} sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf}" \
        pmos "{name} {a} {b} {c} {d} sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf={nf}" \
        pmos_long "{name} {a} {b} {c} {d} sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}" \
        load "{name} {a} {b} VSS sky130_fd_pr__res_high_po_{wname} l={l}" \
        bias "{name} {a} {b} VSS sky130_fd_pr__res_high_po_{wname} l={l}" \
        poly "{name} {a} {b} sky130_fd_pr__res_generic_po w={w} l={l}" \
        mim "{name} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"] \
    res_corners {typ low high} \
    res_temps {-40 27 125}
