* {{ cell }} supply energy while {{ pin }} toggles, waveforms written for integration outside ngspice
.lib "{{ models }}" {{ process }}

{{ netlist }}
.temp {{ temperature }}
.option reltol=1e-4 method=gear

* supplies and wells
Vhigh VPWR 0 {{ high }}
Vnwell VPB 0 {{ high }}
Vground VGND 0 0
Vpwell VNB 0 0

* {{ pin }} rises at t1 and falls at t2, {{ held }} holds, X is left open
Vtoggle {{ pin }} 0 PWL(0 0 {{ t1 }} 0 {{ t1_end }} {{ high }} {{ t2 }} {{ high }} {{ t2_end }} 0)
Vheld {{ held }} 0 {{ level }}

Xdut {{ ports | join(' ') }} {{ cell }}

.control
set filetype=binary
tran {{ tmax }} {{ tend }} 0 {{ tmax }}
write {{ raw }} v(VPWR) i(Vhigh) v(VPB) i(Vnwell) v(X) v({{ pin }})
quit
.endc
.end
