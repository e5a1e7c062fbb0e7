# Generates padx_nfet.mag in this folder, run as:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc padx_nfet.tcl

load padx_nfet

# nfet_01v8, w 0.42 l 0.15
box 0um 0um 1.5um 0.42um
paint ndiff
box 0.665um -0.13um 0.815um 0.55um
paint poly

# gate contact
box 0.615um 0.55um 0.865um 0.88um
paint poly
box 0.655um 0.63um 0.825um 0.80um
paint pc

# source and drain contacts
box 0.12um 0.125um 0.29um 0.295um
paint ndc
box 1.21um 0.125um 1.38um 0.295um
paint ndc

# labelled li ports
box 0.04um 0.045um 0.37um 0.375um
paint li
label SOURCE c li
port make
box 1.13um 0.045um 1.46um 0.375um
paint li
label DRAIN c li
port make
box 0.575um 0.55um 0.905um 0.88um
paint li
label GATE c li
port make

# metal1 port on its own
box 2.0um 0.0um 3.0um 0.5um
paint m1
label SPARE c m1
port make

property generator tests/cases/extract/padx_nfet.tcl
save padx_nfet
quit -noprompt
