# a committed grid whose first load sits well above the pad
index_1 {0.1 0.5 1.5}
index_2 {2.2 5 20}
pad_capacitance 2.06685
