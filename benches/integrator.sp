integrators of the drawn core settling after DAC steps from minus full scale and from mid-scale, each judged phase held long
* signoff supplies the extracted ota and cint; the other cells come from their schematics
.include $ROOT/cells/tg_in.spice
.include $ROOT/cells/tg.spice
.include $ROOT/cells/tg_top.spice
.include $ROOT/cells/clkgen.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/vref.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/trimdac.spice
.include $ROOT/netlist/branch.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/benches/settling_step.spice
.end
