* upkeep-sigma cell timing bench {{cell}} {{point}} at {{corner}}
.lib "{{subset}}" {{section}}
.temp {{temperature}}

{{subcircuit}}
{{instance}}
VSUPPLY vpwr 0 {{supply}}
{{sources}}
{{load}}
.end
