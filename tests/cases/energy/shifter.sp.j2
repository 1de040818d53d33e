* {{ cell }} supply energy, waveforms written for integration outside ngspice
.lib "{{ models }}" {{ process }}

{{ netlist }}
.temp {{ temperature }}
.option reltol=1e-4 method=gear

* supplies and wells
Vlow LOWLVPWR 0 {{ low }}
Vhigh VPWR 0 {{ high }}
Vnwell VPB 0 {{ high }}
Vground VGND 0 0
Vpwell VNB 0 0

* A rises at t1 and falls at t2
Vin A 0 PWL(0 0 {{ t1 }} 0 {{ t1_end }} {{ low }} {{ t2 }} {{ low }} {{ t2_end }} 0)

Xdut {{ ports | join(' ') }} {{ cell }}
Cload X 0 {{ load }}

.control
set filetype=binary
tran {{ tmax }} {{ tend }} 0 {{ tmax }}
write {{ raw }} v(LOWLVPWR) i(Vlow) v(VPWR) i(Vhigh) v(VPB) i(Vnwell) v(X)
quit
.endc
.end
