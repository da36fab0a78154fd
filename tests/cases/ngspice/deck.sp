title
.include $ROOT/netlist/inner.spice
.include /elsewhere/models.spice
