wpms_margin_hand: the master's D = 1 write of altr_dfxtp_wpms_1 in hv, rebuilt from its own devices
* Not a signoff bench (it instantiates no cell): hv, tt, 27 C, the devices as build/hv/cdl gives
* them. The written node MA is pulled down by I1N and PMA in series (both 0.75/0.5, gates at vdd)
* against KMAP (0.425/1.0) whose gate sits where the bench's first operating point left MB (1.2571
* V at this point). KMB alone gives the trip point. The hand check in 'altr_dfxtp_wpms_1: schematic
* sizing and write margin' works the same figure out from the unit currents printed here.
* Run from the project's root:
*   ngspice -b benches/wpms_margin_hand.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-15

VDD vdd 0 3.3
VMB mb 0 1.2571

* the fight on MA
XKMAP ma mb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.425 l=1
XPMA ma vdd d1 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XI1N d1 vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

* KMB alone, its input swept
VIN in 0 0
XKMBP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.425 l=1
XKMBN out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1

* unit currents: KMAP saturated at the gate above, one nMOS of the pair at 50 mV
VSAT psd 0 0.05
XPU psd mb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.425 l=1
VLIN nd 0 0.05
XNU nd vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

.control
op
let written_ma = v(ma)
let keeper_ua = i(vsat) * 1e6
let pair_ohm = -2 * 0.05 / i(vlin)
print written_ma
print keeper_ua
print pair_ohm
set wma = "$&written_ma"
dc vin 0 3.3 1m
meas dc trip_kmb find v(in) when v(out)=v(in)
let margin_pct = 100 * (trip_kmb - $wma) / 3.3
print margin_pct
.endc
.end
