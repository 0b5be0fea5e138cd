* upkeep-sigma check leakage bench {{cell}} {{point}} at {{corner}}
.lib "{{subset}}" {{section}}
.temp {{temperature}}
* Lower gmin to 1e-18 S as the cell static bench does, because the default 1e-12 S junction
* shunts add tens of pA to the leakage read at these operating points.
.option gmin=1e-18

{{subcircuit}}
{{instance}}
VPWR vpwr 0 {{supply}}
VPB vpb 0 {{supply}}
VGND vgnd 0 0
VNB vnb 0 0
{{sources}}
.end
