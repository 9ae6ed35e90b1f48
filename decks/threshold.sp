* abmis threshold bench: constant-current threshold at low drain bias
{{models}}
.option seed={{seed}}
.temp {{temperature}}

vgate gate 0 0
{{devices}}

.control
set wr_singlescale
set wr_vecnames
{{runs}}
quit
.endc
.end
