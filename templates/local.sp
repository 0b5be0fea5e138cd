* upkeep-sigma local deck of {{count}} {{device}} at {{corner}}
.lib "{{subset}}" {{section}}
.temp {{temperature}}

VGATE gate 0 0
VDRAIN drain 0 {{drain}}

{{instances}}
.end
