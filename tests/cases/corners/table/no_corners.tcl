# corner table that sets another variable
set corner_list {}
