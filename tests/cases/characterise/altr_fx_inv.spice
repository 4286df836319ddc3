* Test input for the characteriser, written here for the test, not extracted: one inverter with the
* kit's devices, its pull-up a weak hvt P and its pull-down a wide N, so Y rises far slower than it falls
.subckt altr_fx_inv A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
.ends
