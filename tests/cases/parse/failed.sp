* knoll arc sky130_fd_sc_hd__lpflow_inputiso0p_1 A to X (positive_unate), 3 rows
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

* sky130_fd_sc_hd__lpflow_inputiso0p_1 from the kit SPICE netlist, as shipped
.subckt sky130_fd_sc_hd__lpflow_inputiso0p_1 A SLEEP VGND VNB VPB VPWR X
X0 a_207_413# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VPWR a_207_413# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND a_207_413# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_207_413# a_27_413# a_297_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 a_27_413# SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 VPWR a_27_413# a_207_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 VGND SLEEP a_27_413# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 a_297_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.option noinit norefvalue
.temp 25.0

* supply axes and the first row
.param VPWR=1.8 
.param ramp=1.666667e-11 cl=5.000000e-16 t1=5.000000e-11 t2=1.106667e-09 tend=2.163333e-09

* rails
VVPWR VPWR 0 {VPWR}
VVGND VGND 0 {0}
VVPB VPB 0 {VPWR}
VVNB VNB 0 {0}

* related pin rises at t1 and falls at t2
VA A 0 PWL(0 0 {t1} 0 {t1+ramp} {VPWR} {t2} {VPWR} {t2+ramp} 0)
VSLEEP SLEEP 0 {0}

Xdut A SLEEP VGND VNB VPB VPWR X sky130_fd_sc_hd__lpflow_inputiso0p_1
Cload X 0 {cl}

* delays and transitions, each edge named after its own input ramp
.meas tran cell_rise TRIG v(A) VAL={0.5*VPWR} RISE=1 TD={t1-1p} TARG v(X) VAL={0.5*VPWR} RISE=1 TD={t1-1p}
.meas tran rise_transition TRIG v(X) VAL={0.2*VPWR} RISE=1 TD={t1-1p} TARG v(X) VAL={0.8*VPWR} RISE=1 TD={t1-1p}
.meas tran cell_fall TRIG v(A) VAL={0.5*VPWR} FALL=1 TD={t2-1p} TARG v(X) VAL={0.5*VPWR} FALL=1 TD={t2-1p}
.meas tran fall_transition TRIG v(X) VAL={0.8*VPWR} FALL=1 TD={t2-1p} TARG v(X) VAL={0.2*VPWR} FALL=1 TD={t2-1p}

* settled output before each edge and at the end
.meas tran settle_1 FIND v(X) AT={t1-1p}
.meas tran settle_2 FIND v(X) AT={t2-1p}
.meas tran settle_3 FIND v(X) AT={tend-1p}

.control
echo step 0
alterparam VPWR=1.8
alterparam ramp=1.666667e-11
alterparam cl=5.000000e-16
alterparam t2=1.106667e-09
alterparam tend=2.163333e-09
reset
option reltol=1e-4 method=gear
tran 6.4000e-13 2.163333e-09 0 6.4000e-13
rusage trantime
echo end 0
echo step 1
alterparam VPWR=1.8
alterparam ramp=3.841767e-11
alterparam cl=1
alterparam t2=1.390862e-09
alterparam tend=2.731725e-09
reset
option reltol=1e-4 method=gear
tran 1.0337e-12 2.731725e-09 0 1.0337e-12
rusage trantime
echo end 1
echo step 2
alterparam VPWR=1.8
alterparam ramp=8.855483e-11
alterparam cl=3.485540e-15
alterparam t2=2.133928e-09
alterparam tend=4.217855e-09
reset
option reltol=1e-4 method=gear
tran 2.0731e-12 4.217855e-09 0 2.0731e-12
rusage trantime
echo end 2
quit
.endc
.end
