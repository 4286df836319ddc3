hdrsw asleep: the extracted altr_hdrsw_4 off, as in a block, with VPWR (VVDD) left to the cell
* Filled in by tests/test_hdrsw_asleep.py: {models}, {process}, {temp}, {options}, {vdd}, {netlist}
* and {ports}, the subcircuit's nodes in its own order (VPWR on vvdd, the grounds on 0).
* KAPWR and VPB are held at vdd and SLEEP at vdd. Nothing but the cell drives vvdd; C_rail stands
* for the rail's capacitance in a row. The hold is 100 ms with Gear integration, and the figure is
* the power from every supply at its end.
.lib {models} {process}
.temp {temp}
.option {options} method=gear
.include {netlist}

VKAPWR kapwr 0 {vdd}
VVPB vpb 0 {vdd}
VSLEEP sleep 0 {vdd}
X1 {ports} altr_hdrsw_4
C_rail vvdd 0 1p

.control
set num_threads=1
tran 10u 100m 0 1m
let last = length(time) - 1
let asleep_nw = -{vdd} * (i(vkapwr)[last] + i(vvpb)[last]) * 1e9
let vvdd_v = v(vvdd)[last]
print asleep_nw
print vvdd_v
.endc
.end
