* no netlist
