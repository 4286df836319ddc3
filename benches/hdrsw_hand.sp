hdrsw_hand: one unit header device of each template in the linear region, for the hand check of ron_ohm
* Not a signoff bench (it instantiates no cell): the kit model's current of a W = 1 um device at
* tt, 27 C, gate at -vdd, |Vds| = 50 mV, source and body together as in altr_hdrsw_4. The hand
* check in 'altr_hdrsw_4: switch and bleeder sizing' scales it by the switch's W/L. Run from the project's root:
*   ngspice -b benches/hdrsw_hand.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* hv: pfet_g5v0d10v5, W = 1, L = 0.5, vdd 3.3
XHV dhv ghv 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
VGHV ghv 0 -3.3
VDHV dhv 0 -0.05

* src: pfet_01v8_hvt, W = 1, L = 0.15, vdd 1.8
XSRC dsrc gsrc 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
VGSRC gsrc 0 -1.8
VDSRC dsrc 0 -0.05

.control
op
let unit_hv_ua = i(vdhv) * 1e6
let unit_src_ua = i(vdsrc) * 1e6
print unit_hv_ua
print unit_src_ua
.endc
.end
