buffer case for the datasheet test: drawn pump, schematic buffer
.include $ROOT/circuits/charge_pump.spice
.include $ROOT/circuits/pump_buffer.spice
.end
