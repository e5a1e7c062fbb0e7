index_1 0.1
index_2 {2.08 5 20}
pad_capacitance 2.06685
