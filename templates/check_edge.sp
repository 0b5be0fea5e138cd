* upkeep-sigma check edge bench {{cell}} {{point}} at {{corner}}
.lib "{{subset}}" {{section}}
.temp {{temperature}}

{{subcircuit}}
{{instance}}
VPWR vpwr 0 {{supply}}
VPB vpb 0 {{supply}}
VGND vgnd 0 0
VNB vnb 0 0
{{sources}}
{{load}}
.end
