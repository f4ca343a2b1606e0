integrator settling after DAC steps from minus full scale and from mid-scale, each judged phase held long for its final value
.include $ROOT/netlist/branch.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/benches/settling_step.spice
.end
