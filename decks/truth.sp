* abmis truth bench: {{count}} single {{device}} {{width}}/{{length}} with mismatch on
{{models}}
.option seed={{seed}}
.temp {{temperature}}

vdrain drain 0 0
{{devices}}

.control
set wr_singlescale
set wr_vecnames
op
let sample = vector({{count}})
let delvto = vector({{count}})
{{readback}}
setscale sample
wrdata {{data}} delvto
quit
.endc
.end
