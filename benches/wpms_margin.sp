wpms_margin: DC write margin of the WPMS flip-flops' writers over their keepers
* Each latch is written by pulling one side low through an nMOS port while its keeper, still in
* the old state, pulls that side up. The margin of a written bit is the trip point of the inverter
* that reads the pulled node, less the node's DC level, as a share of vdd.
*
* The loop is broken in two operating points. First the written node is held at its old value
* (vdd) and the other side of the latch settles in its own fight (it is pulled high through a port,
* against the keeper's nMOS). Then the other side is held at the level it reached, and the written
* node's level is read. Holding the other side at its old rail instead is far too pessimistic on the
* master's D = 0 write: the ideal 0 V on MA drains D1 through PMA and starves I2, whereas KMAN can
* only sink its own saturation current. The rail-held levels are printed as notes for comparison.
*
* Both WPMS cells are run: altr_dfxtp_wpms_1 (instances X...) and altr_srdfxtp_wpms_1 (instances
* XR..., SLEEP at 0 and KAPWR at vdd, awake; ports in the order of the cell's CDL), and least_pct is the least of their eight margins.
*
* A source at top level reaches an inner net by its flattened name (xm1w.mb), on the schematic and
* on the extracted netlist alike, so MA, MB, SL, SB, D1 and CKS must keep their names in the layout.

VPWR vpwr 0 {vdd}
VHIGH high 0 {vdd}

* master, D = 1: MA pulled low by I1 through PMA, against KMAP
XM1O 0 high qm1o 0 0 vpwr vpwr altr_dfxtp_wpms_1
VM1OMA xm1o.ma 0 {vdd}
XM1W 0 high qm1w 0 0 vpwr vpwr altr_dfxtp_wpms_1
VM1WMB xm1w.mb 0 0

* master, D = 0: MB pulled low by I2 through PMB, against KMBP
XM0O 0 0 qm0o 0 0 vpwr vpwr altr_dfxtp_wpms_1
VM0OMB xm0o.mb 0 {vdd}
XM0W 0 0 qm0w 0 0 vpwr vpwr altr_dfxtp_wpms_1
VM0WMA xm0w.ma 0 0

* slave, D = 1: MB held high, so I3 pulls SL low through PSA, against KSAP
XS1O high high qs1o 0 0 vpwr vpwr altr_dfxtp_wpms_1
VS1OMB xs1o.mb 0 {vdd}
VS1OSL xs1o.sl 0 {vdd}
XS1W high high qs1w 0 0 vpwr vpwr altr_dfxtp_wpms_1
VS1WMB xs1w.mb 0 {vdd}
VS1WSB xs1w.sb 0 0

* slave, D = 0: MA held high, so I4 pulls SB low through PSB, against KSBP
XS0O high 0 qs0o 0 0 vpwr vpwr altr_dfxtp_wpms_1
VS0OMA xs0o.ma 0 {vdd}
VS0OSB xs0o.sb 0 {vdd}
XS0W high 0 qs0w 0 0 vpwr vpwr altr_dfxtp_wpms_1
VS0WMA xs0w.ma 0 {vdd}
VS0WSL xs0w.sl 0 0

* trip points: both latches shut (CLK high, CKS held low), inputs swept together
* XTA reads KMB (MA to MB), KSB (SL to SB) and I2 (D1 to D2), XTB reads KMA (MB to MA) and KSA (SB to SL).
VSWEEP sweep 0 0
XTA high 0 qta 0 0 vpwr vpwr altr_dfxtp_wpms_1
VTACKS xta.cks 0 0
ETAMA xta.ma 0 sweep 0 1
ETASL xta.sl 0 sweep 0 1
ETAD1 xta.d1 0 sweep 0 1
XTB high 0 qtb 0 0 vpwr vpwr altr_dfxtp_wpms_1
VTBCKS xtb.cks 0 0
ETBMB xtb.mb 0 sweep 0 1
ETBSB xtb.sb 0 sweep 0 1

* the same for altr_srdfxtp_wpms_1
* master, D = 1: MA pulled low by I1 through PMA, against KMAP
XRM1O 0 high vpwr rqm1o 0 0 0 vpwr vpwr altr_srdfxtp_wpms_1
VRM1OMA xrm1o.ma 0 {vdd}
XRM1W 0 high vpwr rqm1w 0 0 0 vpwr vpwr altr_srdfxtp_wpms_1
VRM1WMB xrm1w.mb 0 0

* master, D = 0: MB pulled low by I2 through PMB, against KMBP
XRM0O 0 0 vpwr rqm0o 0 0 0 vpwr vpwr altr_srdfxtp_wpms_1
VRM0OMB xrm0o.mb 0 {vdd}
XRM0W 0 0 vpwr rqm0w 0 0 0 vpwr vpwr altr_srdfxtp_wpms_1
VRM0WMA xrm0w.ma 0 0

* slave, D = 1: MB held high, so I3 pulls SL low through PSA, against KSAP
XRS1O high high vpwr rqs1o 0 0 0 vpwr vpwr altr_srdfxtp_wpms_1
VRS1OMB xrs1o.mb 0 {vdd}
VRS1OSL xrs1o.sl 0 {vdd}
XRS1W high high vpwr rqs1w 0 0 0 vpwr vpwr altr_srdfxtp_wpms_1
VRS1WMB xrs1w.mb 0 {vdd}
VRS1WSB xrs1w.sb 0 0

* slave, D = 0: MA held high, so I4 pulls SB low through PSB, against KSBP
XRS0O high 0 vpwr rqs0o 0 0 0 vpwr vpwr altr_srdfxtp_wpms_1
VRS0OMA xrs0o.ma 0 {vdd}
VRS0OSB xrs0o.sb 0 {vdd}
XRS0W high 0 vpwr rqs0w 0 0 0 vpwr vpwr altr_srdfxtp_wpms_1
VRS0WMA xrs0w.ma 0 {vdd}
VRS0WSL xrs0w.sl 0 0

* trip points: both latches shut (CLK high, CKS held low), inputs swept together
* XTA reads KMB (MA to MB), KSB (SL to SB) and I2 (D1 to D2), XTB reads KMA (MB to MA) and KSA (SB to SL).
XRTA high 0 vpwr rqta 0 0 0 vpwr vpwr altr_srdfxtp_wpms_1
VRTACKS xrta.cks 0 0
ERTAMA xrta.ma 0 sweep 0 1
ERTASL xrta.sl 0 sweep 0 1
ERTAD1 xrta.d1 0 sweep 0 1
XRTB high 0 vpwr rqtb 0 0 0 vpwr vpwr altr_srdfxtp_wpms_1
VRTBCKS xrtb.cks 0 0
ERTBMB xrtb.mb 0 sweep 0 1
ERTBSB xrtb.sb 0 sweep 0 1

.control
* the other sides settle, written nodes at their old vdd
op
set vdd_v = "$&v(vpwr)"
set other_m1 = "$&v(xm1o.mb)"
set other_m0 = "$&v(xm0o.ma)"
set other_s1 = "$&v(xs1o.sb)"
set other_s0 = "$&v(xs0o.sl)"
set first_m0 = "$&v(xm0o.d1)"
set rail_m1 = "$&v(xm1w.ma)"
set rail_m0 = "$&v(xm0w.mb)"
set rail_s1 = "$&v(xs1w.sl)"
set rail_s0 = "$&v(xs0w.sb)"
set r_other_m1 = "$&v(xrm1o.mb)"
set r_other_m0 = "$&v(xrm0o.ma)"
set r_other_s1 = "$&v(xrs1o.sb)"
set r_other_s0 = "$&v(xrs0o.sl)"
set r_first_m0 = "$&v(xrm0o.d1)"
let hold_ua = i(vm1wmb) * 1e6
let r_hold_ua = i(vrm1wmb) * 1e6
echo "note: other sides MB $other_m1, MA $other_m0, SB $other_s1, SL $other_s0 V (altr_dfxtp_wpms_1)"
echo "note: other sides MB $r_other_m1, MA $r_other_m0, SB $r_other_s1, SL $r_other_s0 V (altr_srdfxtp_wpms_1)"
echo "note: the MB holds of XM1W and XRM1W sink $&hold_ua and $&r_hold_ua uA, so the holds reach the inner nets"

* written levels, other sides held where they settled
alter vm1wmb dc = $other_m1
alter vm0wma dc = $other_m0
alter vs1wsb dc = $other_s1
alter vs0wsl dc = $other_s0
alter vrm1wmb dc = $r_other_m1
alter vrm0wma dc = $r_other_m0
alter vrs1wsb dc = $r_other_s1
alter vrs0wsl dc = $r_other_s0
op
set level_m1 = "$&v(xm1w.ma)"
set level_m0 = "$&v(xm0w.mb)"
set level_s1 = "$&v(xs1w.sl)"
set level_s0 = "$&v(xs0w.sb)"
set r_level_m1 = "$&v(xrm1w.ma)"
set r_level_m0 = "$&v(xrm0w.mb)"
set r_level_s1 = "$&v(xrs1w.sl)"
set r_level_s0 = "$&v(xrs0w.sb)"
echo "note: written MA $level_m1, MB $level_m0, SL $level_s1, SB $level_s0 V (altr_dfxtp_wpms_1)"
echo "note: written MA $r_level_m1, MB $r_level_m0, SL $r_level_s1, SB $r_level_s0 V (altr_srdfxtp_wpms_1)"

* trip points, 5 mV steps
dc vsweep 0 $vdd_v 5m
meas dc trip_kmb find v(sweep) when v(xta.mb)=v(sweep)
meas dc trip_ksb find v(sweep) when v(xta.sb)=v(sweep)
meas dc trip_kma find v(sweep) when v(xtb.ma)=v(sweep)
meas dc trip_ksa find v(sweep) when v(xtb.sl)=v(sweep)
meas dc trip_i2 find v(sweep) when v(xta.d2)=v(sweep)
meas dc r_trip_kmb find v(sweep) when v(xrta.mb)=v(sweep)
meas dc r_trip_ksb find v(sweep) when v(xrta.sb)=v(sweep)
meas dc r_trip_kma find v(sweep) when v(xrtb.ma)=v(sweep)
meas dc r_trip_ksa find v(sweep) when v(xrtb.sl)=v(sweep)
meas dc r_trip_i2 find v(sweep) when v(xrta.d2)=v(sweep)

* margins
let master_d1_pct = 100 * (trip_kmb - $level_m1) / $vdd_v
let master_d0_pct = 100 * (trip_kma - $level_m0) / $vdd_v
let slave_d1_pct = 100 * (trip_ksb - $level_s1) / $vdd_v
let slave_d0_pct = 100 * (trip_ksa - $level_s0) / $vdd_v
let r_master_d1_pct = 100 * (r_trip_kmb - $r_level_m1) / $vdd_v
let r_master_d0_pct = 100 * (r_trip_kma - $r_level_m0) / $vdd_v
let r_slave_d1_pct = 100 * (r_trip_ksb - $r_level_s1) / $vdd_v
let r_slave_d0_pct = 100 * (r_trip_ksa - $r_level_s0) / $vdd_v
let least_pct = master_d1_pct
if master_d0_pct lt least_pct
  let least_pct = master_d0_pct
end
if slave_d1_pct lt least_pct
  let least_pct = slave_d1_pct
end
if slave_d0_pct lt least_pct
  let least_pct = slave_d0_pct
end
if r_master_d1_pct lt least_pct
  let least_pct = r_master_d1_pct
end
if r_master_d0_pct lt least_pct
  let least_pct = r_master_d0_pct
end
if r_slave_d1_pct lt least_pct
  let least_pct = r_slave_d1_pct
end
if r_slave_d0_pct lt least_pct
  let least_pct = r_slave_d0_pct
end
print master_d1_pct
print master_d0_pct
print slave_d1_pct
print slave_d0_pct
print r_master_d1_pct
print r_master_d0_pct
print r_slave_d1_pct
print r_slave_d0_pct
print least_pct

* D1 against the trip of I2 on the master's D = 0 write, where KMAN drags D1 down through PMA
let first_stage_pct = 100 * ($first_m0 - trip_i2) / $vdd_v
let r_first_stage_pct = 100 * ($r_first_m0 - r_trip_i2) / $vdd_v
print first_stage_pct
print r_first_stage_pct

* the reference flop with the other sides held at their old rail, for comparison only
let rail_least = 100 * (trip_kmb - $rail_m1) / $vdd_v
let rail_m0_pct = 100 * (trip_kma - $rail_m0) / $vdd_v
let rail_s1_pct = 100 * (trip_ksb - $rail_s1) / $vdd_v
let rail_s0_pct = 100 * (trip_ksa - $rail_s0) / $vdd_v
echo "note: other sides at the rail: master $&rail_least and $&rail_m0_pct, slave $&rail_s1_pct and $&rail_s0_pct %"
.endc
.end
