* no rcdac in this netlist: rc has no circuit
