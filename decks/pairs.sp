* abmis method A bench: {{pairs}} pairs of {{device}} {{width}}/{{length}}, common gate, sources at ground
{{models}}
.option seed={{seed}}
.temp {{temperature}}

{{sources}}

{{devices}}

.control
set wr_singlescale
set wr_vecnames
op
let sample = vector({{pairs}})
let delvto_a = vector({{pairs}})
let delvto_b = vector({{pairs}})
{{readback}}
setscale sample
wrdata delvto.txt delvto_a delvto_b
destroy all
{{runs}}
quit
.endc
.end
