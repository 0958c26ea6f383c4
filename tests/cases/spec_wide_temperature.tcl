dict create \
    kit sky130A \
    supply {nominal 1.8 tolerance 0.1} \
    temperatures {min -55 max 150} \
    rf_hz 2.4e9 \
    lo_hz 2.3e9 \
    if_hz 100e6 \
    rf_dbm -30 \
    lo_dbm -1.9 \
    limits {
        conversion_gain {min -4 unit dB}
        iip3 {min -3 unit dBm}
        p1db {min -12 unit dBm}
        supply_current {max 16 unit mA}
        if_bandwidth {min 150 unit MHz}
        lo_feedthrough {max -30 samples 30 unit dBm}
        noise_figure {max 14 stretch true unit dB}
        area {max 50000 stretch true unit um2}
    }
