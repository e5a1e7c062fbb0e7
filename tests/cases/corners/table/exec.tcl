# corner table that runs a program
exec touch escaped
set corners {}
