dict create \
    kit sky130A \
    supply {nominal 1.8 tolerance 0.1} \
    temperatures {min -40 max 125} \
    rf_hz 2.4e9 \
    lo_hz 2.3e9 \
    if_hz 100e6 \
    rf_dbm -30 \
    lo_dbm -1.9 \
    rf_dbm -20 \
    limits {
        conversion_gain {min -4 unit dB}
    }
