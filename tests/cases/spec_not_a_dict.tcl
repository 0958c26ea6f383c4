list kit sky130A supply
