retention_wpms_hand: the sleep current of one altr_srdfxtp_wpms_1 in hv, summed from its off devices
* Not a signoff bench (it instantiates no cell): hv, tt, 125 C, the devices as build/hv/cdl gives
* them. It stands beside the retention_wpms bench's kapwr_sleep_na for flop X2 (slave holds 0, so
* SL is high and SB low; master holds the held D = 1, so MB is high and MA low).
* Asleep, SLEEP is at vdd and CLK at 0, VVDD and every node the gated writers drive are near 0 V,
* and the clock generator holds CKB high and CKM, CKS low. Each device that stands between KAPWR
* (or a node held high from KAPWR) and ground or a collapsed node, with its gate at its source, is
* drawn alone here with vdd across it; the on devices in series with it are taken as wires:
*   CKBN            CKB (high) to VGND, gate CLK
*   CKMP1           KAPWR to CKMX (low, through CKMP2 on to CKM), gate SLEEP
*   CKSP1 + CKSP2   KAPWR to CKS (low), two off in series, gates SLEEP and CKB
*   KMAP, KSBP      KAPWR to MA and SB (low), the keepers' off PMOS
*   KMBN, KSAN      MB and SL (high) to VGND, the keepers' off NMOS
*   PSA             SL (high) to D3, which I3N holds at 0 V (its gate MB is high), gate CKS
*   PMB             MB (high) to D2, gate CKM. Nothing holds D2 down: I2N's gate D1 is at 0 V (I1N
*                   is on, D = 1), and I2P's source is the collapsed VVDD. So D2 rises until what
*                   PMB feeds in, I2N and I2P drain; these three are drawn together and D2 is solved.
* The sum is the hand figure; 'Retention of altr_srdfxtp_wpms_1' sets it beside the bench's.
* Run from the project's root:
*   ngspice -b benches/retention_wpms_hand.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 125
.option gmin=1e-15

VDD vdd 0 3.3

VCKBN a1 0 0
XCKBN vdd 0 a1 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
VCKMP1 a2 0 0
XCKMP1 a2 vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
VCKSP a3 0 0
XCKSP1 cksx vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XCKSP2 a3 vdd cksx vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
VKMAP a4 0 0
XKMAP a4 vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.425 l=1
VKSBP a5 0 0
XKSBP a5 vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.425 l=1
VKMBN a6 0 0
XKMBN vdd 0 a6 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
VKSAN a7 0 0
XKSAN vdd 0 a7 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
VPMB a8 vdd 0
XPMB a8 0 d2 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XI2N d2 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XI2P d2 0 0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.73 l=0.5
VPSA a9 0 0
XPSA vdd 0 a9 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

.control
op
let ckbn_na = i(vckbn) * 1e9
let ckmp1_na = i(vckmp1) * 1e9
let cks_stack_na = i(vcksp) * 1e9
let keeper_p_na = i(vkmap) * 1e9
let keeper_n_na = i(vkmbn) * 1e9
let port_psa_na = i(vpsa) * 1e9
let port_pmb_na = -i(vpmb) * 1e9
print ckbn_na ckmp1_na cks_stack_na keeper_p_na keeper_n_na port_psa_na port_pmb_na
print v(d2)
let sum_na = ckbn_na + ckmp1_na + cks_stack_na + 2 * keeper_p_na + 2 * keeper_n_na + port_psa_na + port_pmb_na
print sum_na
.endc
.end
