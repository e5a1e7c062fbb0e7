label {a deck} methods direct temp 100 seconds 38.9 tables arc_1
