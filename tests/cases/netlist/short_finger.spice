* a finger that names three nets and its model
.subckt nokit_buf A VGND VNB VPB VPWR X
X0 X A VPWR sky130_fd_pr__pfet_01v8_hvt
.ends
