# padx with EN tied to something that is neither a node nor a port name
pad padx {
    subckt   padx_cell
    liberty  padx_cell
    supplies {VDD vdd VSS 0}
    ties     {EN v-dd HOLD_N vdd}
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
