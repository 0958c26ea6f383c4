set continuous {$PDK_ROOT/sky130A/libs.tech/combined/continuous}

# The locked ff_cold_high corner runs at 1.98 V, 30 mV above this rating, and
# the spec check admits the locked corners' highest supply as well.
set supplyRating {volts 1.95 source "SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET, operating voltages where the SPICE models are valid"}

dict create \
    pdk sky130A \
    limits signoff/mixer_sky130.limits.toml \
    signoff signoff/mixer_sky130.toml \
    spiceinit [join {
        "set ngbehavior=hsa"
        "set ng_nomodcheck"} \n] \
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
    budget {
        vi_length 0.3 quad_length 0.15 follower_length 0.15 sink_length 0.3
        follower_current 3.5e-3 follower_gain 0.635 output_dc 0.4 if_drop 0.55
        vi_overdrive 0.27 core_current 1.1e-3 vi_triode_margin 0.095 quad_overdrive 0.016
        core_gain 1.0334 wiring_resistance {source 7 gate 27} drain_cap_per_um 0.6e-15 wiring_cap 50e-15 sink_vdsat 0.08
        reference_current 50e-6 reference_sense_length 1 reference_sense_width 20 reference_branches 6
        bias_resistance 10e3 bias_width 0.35 load_width 2.85 load_segments 2
        poly_width {termination 1 damping 5} damping_resistance 10 resistor_min_length 0.5
        resistors {load sky130_fd_pr__res_high_po bias sky130_fd_pr__res_high_po
            termination sky130_fd_pr__res_generic_po damping sky130_fd_pr__res_generic_po}
        finger_width {quad 4.5 vi 4 follower 8 sink 10 replica 5}
        fixed {
            XMP1 {w 16 l 1 nf 2} XMP2 {w 16 l 1 nf 2} XMR2 {w 4 l 0.5 nf 1}
            XCC {w 22 l 22}
            XMS2 {w 0.42 l 8 nf 1} XMS3 {w 1 l 1 nf 1} XMS1 {w 1 l 0.5 nf 1}
            XMP3 {w 16 l 1 nf 2 count 2} XMP4 {w 16 l 1 nf 2} XMP5 {w 16 l 1 nf 2}
            XCD {w 150 l 4 nf 15 count 4} XCB1 {w 20 l 20} XCB2 {w 20 l 20}
        }
    } \
    netlist [dict create \
        nmos "{name} {a} {b} {c} {d} sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf}" \
        pmos "{name} {a} {b} {c} {d} sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf={nf}" \
        pmos_long "{name} {a} {b} {c} {d} sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}" \
        load "{name} {a} {b} VSS sky130_fd_pr__res_high_po_{wname} l={l}" \
        bias "{name} {a} {b} VSS sky130_fd_pr__res_high_po_{wname} l={l}" \
        poly "{name} {a} {b} sky130_fd_pr__res_generic_po w={w} l={l}" \
        mim "{name} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"] \
    probes [dict create \
        nmos_vth {@m.{instance}.msky130_fd_pr__nfet_01v8[vth]} \
        nmos_vdsat {@m.{instance}.msky130_fd_pr__nfet_01v8[vdsat]} \
        mos_current {@m.{instance}.m{model}[id]} \
        mos_vdsat {@m.{instance}.m{model}[vdsat]} \
        poly_open {@r.{instance}.rsky130_fd_pr__res_generic_po[resistance] = 1e6}] \
    supply_rating $supplyRating \
    res_corners {typ low high} \
    res_temps {-40 27 125}
