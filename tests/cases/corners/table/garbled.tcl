# corner table with an unclosed brace
set corners {
    tt_tt_025C_1v80_1v80 {name tt_tt_025C_1v80_1v80 process tt temp 25 vccd 1.80 vddio 1.80
