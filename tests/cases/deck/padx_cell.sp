* padx_cell, a made-up pad cell for the instance test
* PAD is a divider of DM[1] (1k), DM[0] (2k) and VSS (1k), and Y follows PAD.
.subckt padx_cell VDD VSS EN HOLD_N DM[1] DM[0] A Y PAD NC
Rdm1 DM[1] PAD 1k
Rdm0 DM[0] PAD 2k
Rpd PAD VSS 1k
Ry PAD Y 1k
Ren EN VSS 1meg
Rhold HOLD_N VSS 1meg
Ra A VSS 1meg
Rnc NC VSS 1meg
Rvdd VDD VSS 1meg
.ends padx_cell
