# padx with HOLD_N tied but given no reason
pad padx {
    subckt   padx_cell
    liberty  padx_cell
    supplies {VDD vdd VSS 0}
    ties     {EN vdd HOLD_N vdd}
    reasons  {
        EN     "The cell is enabled."
    }
    levels   {0 0 1 vdd}
    pad      PAD
    model    fast {DM 11}
    model    slow {DM 01}
    arcs     {A PAD} {PAD Y}
    open     {NC}
}
