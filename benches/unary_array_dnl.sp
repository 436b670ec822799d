* unary_array dnl: differential DNL at the major carries around the drawn array

* signoff/unary_array.toml supplies the extracted unary array alone, with its
* drawn AVDD straps; every other cell of the analog core comes from its
* schematic, written as a subcircuit by make (build/cells).
.include $ROOT/build/cells/bias_gen.spice
.include $ROOT/build/cells/low_rail.spice
.include $ROOT/build/cells/binary_array.spice
.include $ROOT/build/cells/cell_switch.spice
.include $ROOT/build/cells/binary_switch0.spice
.include $ROOT/build/cells/binary_switch1.spice
.include $ROOT/build/cells/binary_switch2.spice
.include $ROOT/build/cells/binary_switch3.spice
.include $ROOT/build/cells/binary_switch4.spice

.include $ROOT/benches/include/dnl_core.sp
.end
