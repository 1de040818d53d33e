* a finger whose width has lost its sign
.subckt nokit_buf A VGND VNB VPB VPWR X
X0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w 1e+06u l=150000u
X1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
