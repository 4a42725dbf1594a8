* An empty netlist: comments only.
.end
