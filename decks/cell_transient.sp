* abmis {{bench}} bench: {{cell}} at {{corner}}
{{models}}
.include "{{cells}}"
.option seed={{seed}}
.temp {{temperature}}

vsupply vpwr 0 {{vdd}}
{{sources}}

{{instances}}

{{loads}}

{{conditions}}

.control
set wr_singlescale
set wr_vecnames
{{runs}}
quit
.endc
.end
