* a finger whose parameters run onto a second line
.subckt nokit_buf A VGND VNB VPB VPWR X
X0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
.ends
