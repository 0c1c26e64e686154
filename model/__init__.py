"""The filter's Python model: gyrator (the equations) and netlist (what it reads from the netlist)."""
