index_1 {0.1 0.5 1.5}
index_2 {2.08 5 20}
index_2 {2.08 5 20}
pad_capacitance 2.06685
