# OUT-to-PAD tables whose load slopes stay within 1.3x from one interval to
# the next in every row, so no interval is picked
set index_1 {0.1 0.5 1.5}
set index_2 {1 2 3 5 8 12}
set tables {
    cell_rise {
        {6.00 6.50 6.90 7.54 8.29 9.09}
        {6.20 6.72 7.14 7.80 8.58 9.42}
        {6.60 7.15 7.59 8.29 9.10 9.98}
    }
    rise_transition {
        {1.30 1.90 2.40 3.20 4.16 5.20}
        {1.35 1.96 2.47 3.29 4.28 5.36}
        {1.45 2.08 2.60 3.44 4.46 5.58}
    }
    cell_fall {
        {6.40 6.85 7.23 7.83 8.55 9.31}
        {6.60 7.07 7.46 8.08 8.83 9.63}
        {6.95 7.45 7.86 8.52 9.30 10.14}
    }
    fall_transition {
        {1.45 2.15 2.73 3.67 4.81 6.01}
        {1.50 2.21 2.80 3.76 4.93 6.17}
        {1.60 2.33 2.93 3.91 5.11 6.39}
    }
}
