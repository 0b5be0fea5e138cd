* upkeep-sigma cell timing bench {{cell}} {{point}} at {{corner}}
.lib "{{subset}}" {{section}}
.temp {{temperature}}
{{options}}

{{subcircuit}}
{{instance}}
VSUPPLY vpwr 0 {{supply}}
{{sources}}
{{load}}
{{copies}}
.end
