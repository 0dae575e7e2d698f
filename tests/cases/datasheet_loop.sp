loop case for the datasheet test: the whole pll
.include $ROOT/circuits/pll.spice
.end
