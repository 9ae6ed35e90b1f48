* abmis kappa bench: {{device}} at every size of the set, delvto stepped each way, mismatch off
{{models}}
.option seed={{seed}}
.temp {{temperature}}

{{sources}}

{{devices}}

.save {{saved}}

.control
set wr_singlescale
set wr_vecnames
{{runs}}
quit
.endc
.end
