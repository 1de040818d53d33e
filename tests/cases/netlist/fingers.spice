* a buffer drawn finger by finger, with every kind of near twin
.subckt nokit_buf A VGND VNB VPB VPWR
+ X
X0 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR mid X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 X mid VGND VPB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X8 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=2
X9 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=2
X10 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=150000u w=1e+06u
X11 VPWR A mid VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X12 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
X13 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=180000u
X14 X mid net1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X15 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.17
X16 VGND mid X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.17
X17 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u mult=2
X18 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u mult=2
X19 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u
+ l=150000u
X20 A VGND VNB VPB VPWR mid nokit_inv
X21 A VGND VNB VPB VPWR mid nokit_inv
.ends
