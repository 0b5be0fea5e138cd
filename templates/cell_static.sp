* upkeep-sigma cell static bench {{cell}} at {{corner}}
.lib "{{subset}}" {{section}}
.temp {{temperature}}
* Lower gmin to 1e-18 S, because the default 1e-12 S junction shunts add tens of pA
* to the leakage read at these operating points.
.option gmin=1e-18

{{subcircuit}}
{{instance}}
VSUPPLY vpwr 0 {{supply}}
{{sources}}
.end
