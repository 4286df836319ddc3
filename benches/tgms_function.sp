tgms_function: altr_srdfxtp_tgms_1 captures D on rising CLK edges, awake
* SLEEP is held low and VPWR and KAPWR are both at vdd. D rises at 12 ns, falls at 32 ns and rises
* at 52 ns; CLK rises every 10 ns from 5 ns. Q is read 4 ns after each edge from 15 ns on; q_ok is 1
* when every read is past 90% of the rail on its side.
VP vpwr 0 {vdd}
VC clk 0 pulse(0 {vdd} 5n 0.1n 0.1n 5n 10n)
VD d 0 pwl(0 0 12n 0 12.1n {vdd} 32n {vdd} 32.1n 0 52n 0 52.1n {vdd})
* ports CLK D KAPWR Q SLEEP VGND VNB VPB VPWR
X1 clk d vpwr q 0 0 0 vpwr vpwr altr_srdfxtp_tgms_1
CL q 0 5f
.control
tran 10p 70n
let vdd_l = v(vpwr)[0]
meas tran q1 find v(q) at=19n
meas tran q2 find v(q) at=29n
meas tran q3 find v(q) at=39n
meas tran q4 find v(q) at=49n
meas tran q5 find v(q) at=59n
meas tran q6 find v(q) at=69n
let q_ok = (q1 gt 0.9 * vdd_l) & (q2 gt 0.9 * vdd_l) & (q3 lt 0.1 * vdd_l) & (q4 lt 0.1 * vdd_l) & (q5 gt 0.9 * vdd_l) & (q6 gt 0.9 * vdd_l)
print q_ok
echo "note: Q after the edges at 15 to 65 ns: $&q1 $&q2 $&q3 $&q4 $&q5 $&q6 V"
.endc
.end
