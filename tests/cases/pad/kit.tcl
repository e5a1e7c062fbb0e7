# padx with ties and rails to hold against cases/corners/pins
pad padx {
    subckt   padx_cell
    liberty  padx_cell
    supplies {VDD vdd VIO vio VSS 0}
    ties     {EN VIO HOLD_N VIO SLEEP 0 MODE 0 SCAN vio TEST VDD LOCK VSS}
    reasons  {
        EN     "The cell is enabled."
        HOLD_N "Hold is released."
        SLEEP  "Sleep is off, which differs from the kit, because the kit measured its leakage asleep."
        MODE   "The cell runs in its first mode."
        SCAN   "Scan is off."
        TEST   "Test mode is on."
        LOCK   "The lock is released."
    }
    levels   {0 0 1 vdd}
    pad      PAD
    model    fast {DM 11}
    model    slow {DM 01}
    arcs     {A PAD} {PAD Y}
    open     {NC}
    rails    {A {VDD VSS} Y {VDD VSS} DM {VDD VSS} PAD {VIO VSS} NC {VIO VSS}}
}
