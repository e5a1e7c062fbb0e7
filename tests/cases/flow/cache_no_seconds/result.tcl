label {a deck} methods direct temp 100 tables arc_1
