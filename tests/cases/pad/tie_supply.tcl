# padx with its ties naming the supply ports
pad padx {
    subckt   padx_cell
    liberty  padx_cell
    supplies {VDD vdd VSS 0}
    ties     {EN VDD HOLD_N VSS}
    reasons  {
        EN     "The cell is enabled."
        HOLD_N "Hold is asserted."
    }
    levels   {0 0 1 vdd}
    pad      PAD
    model    fast {DM 11}
    model    slow {DM 01}
    arcs     {A PAD} {PAD Y}
    open     {NC}
}
