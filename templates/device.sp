* upkeep-sigma device bench {{device}} at {{corner}}
.lib "{{subset}}" {{section}}
.temp {{temperature}}

XLONG dlong gate 0 0 {{subcircuit}} w={{long_width}} l={{long_length}}
XSHORT dshort gate 0 0 {{subcircuit}} w={{short_width}} l={{short_length}}

VLONG dlong 0 {{drain}}
VSHORT dshort 0 {{drain}}
VGATE gate 0 0
.end
