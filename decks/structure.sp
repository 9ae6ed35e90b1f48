* abmis method B bench: {{count}} structures of {{n}} {{n_width}}/{{n_length}} and {{p}} {{p_width}}/{{p_length}}, mismatch on
{{models}}
.option seed={{seed}}
.temp {{temperature}}

vsupply vdd 0 {{high}}

{{structures}}

.control
set wr_singlescale
set wr_vecnames
dc vsupply {{low}} {{high}} {{step}}
{{writes}}
op
let sample = vector({{count}})
{{readback}}
setscale sample
wrdata delvto.txt {{delvto}}
quit
.endc
.end
