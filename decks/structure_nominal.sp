* abmis method B nominal bench: {{structure}} in every sizing, delvto stepped device by device, and stage-two transfer curves
{{models}}
.option seed={{seed}}
.temp {{temperature}}

vsupply vdd 0 {{high}}
vin in 0 0

{{structures}}

{{transfer}}

.save {{saved}}

.control
set wr_singlescale
set wr_vecnames
{{runs}}
quit
.endc
.end
