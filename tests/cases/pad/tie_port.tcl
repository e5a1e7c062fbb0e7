# padx with EN tied to a port that is not a supply
pad padx {
    subckt   padx_cell
    liberty  padx_cell
    supplies {VDD vdd VSS 0}
    ties     {EN A HOLD_N vdd}
    reasons  {
        EN     "The cell is enabled."
        HOLD_N "Hold is released."
    }
    levels   {0 0 1 vdd}
    pad      PAD
    model    fast {DM 11}
    model    slow {DM 01}
    arcs     {A PAD} {PAD Y}
    open     {NC}
}
