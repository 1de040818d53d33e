* SLEEP of {{ cell }} toggled with A low, each level held {{ hold }} s
.lib "{{ models }}" tt

{{ netlist }}
.option noinit norefvalue
.temp 25.0
.param VPWR={{ vpwr }} ramp={{ ramp }} t1=1e-09 t2={{ 1e-09 + hold }} tend={{ 1e-09 + 2 * hold }}

VVPWR VPWR 0 {VPWR}
VVGND VGND 0 0
VVPB VPB 0 {VPWR}
VVNB VNB 0 0
VSLEEP SLEEP 0 PWL(0 0 {t1} 0 {t1+ramp} {VPWR} {t2} {VPWR} {t2+ramp} 0)
VA A 0 0
Xdut A SLEEP VGND VNB VPB VPWR X {{ cell }}
CL X 0 0.5f

.meas tran e1 INTEG par('v(VPWR)*(-i(VVPWR))+v(VPB)*(-i(VVPB))') FROM={t1-1p} TO={t2-1p}
.meas tran q1 FIND par('v(VPWR)*(-i(VVPWR))+v(VPB)*(-i(VVPB))') AT={t1-1p}
.meas tran e2 INTEG par('v(VPWR)*(-i(VVPWR))+v(VPB)*(-i(VVPB))') FROM={t2-1p} TO={tend-1p}
.meas tran q2 FIND par('v(VPWR)*(-i(VVPWR))+v(VPB)*(-i(VVPB))') AT={t2-1p}

.control
echo step 0
option reltol=1e-4 method=gear
tran 1p {{ 1e-09 + 2 * hold }} 0 {{ step }}
echo end 0
quit
.endc
.end
