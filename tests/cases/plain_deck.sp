bench deck with two circuit includes

.param band = 0
.include $ROOT/circuits/vco.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/benches/other.lib
vsupply vdd 0 {vdd}
.control
echo "band = $&band"
.endc
.end
