* pin capacitance of {{ cell }} from a constant-current ramp
.lib "{{ models }}" tt

{{ netlist }}
.temp 25
.option noinit norefvalue method=gear reltol=1e-4

.param vdd={{ vdd }} icharge={{ current }} low={{ low }} high={{ high }}
.param t1={{ t1 }} t2={{ t2 }} window={{ window }} tend={{ tend }}

Vpwr vpwr 0 {vdd}

* The switch holds the pin at 0, then at vdd between the edges, then at 0 again. It is open
* while the current flows, and the hold level changes only while it is open. The pin runs past
* the rail until the switch closes, which is after both measurement levels.
.model hold_switch sw(vt=0.5 ron=10 roff=1e12)
Vopen open 0 PWL(0 1 {t1-10p} 1 {t1-9p} 0 {t1+window} 0 {t1+window+1p} 1
+ {t2-10p} 1 {t2-9p} 0 {t2+window} 0 {t2+window+1p} 1)
Vhold hold 0 PWL(0 0 {t1+window/2} 0 {t1+window/2+1p} {vdd} {t2+window/2} {vdd} {t2+window/2+1p} 0)

{% for bench in benches -%}
* {{ bench.pin }} charged and discharged, {{ bench.side }} held at {{ bench.side_volts }} V
S{{ bench.name }} pin_{{ bench.name }} hold open 0 hold_switch
I{{ bench.name }} 0 pin_{{ bench.name }} PWL(0 0 {t1} 0 {t1+1p} {icharge} {t1+window} {icharge} {t1+window+1p} 0
+ {t2} 0 {t2+1p} {-icharge} {t2+window} {-icharge} {t2+window+1p} 0)
V{{ bench.name }}_side side_{{ bench.name }} 0 {{ bench.side_volts }}
X{{ bench.name }} {{ bench.nets | join(' ') }} {{ cell }}

{% endfor -%}
* ramp times between the low and high levels, and the pin level as the current stops
{% for bench in benches -%}
.meas tran t_{{ bench.name }}_rise TRIG v(pin_{{ bench.name }}) VAL={low*vdd} RISE=1 TD={t1} TARG v(pin_{{ bench.name }}) VAL={high*vdd} RISE=1 TD={t1}
.meas tran t_{{ bench.name }}_fall TRIG v(pin_{{ bench.name }}) VAL={high*vdd} FALL=1 TD={t2} TARG v(pin_{{ bench.name }}) VAL={low*vdd} FALL=1 TD={t2}
.meas tran v_{{ bench.name }}_rise FIND v(pin_{{ bench.name }}) AT={t1+window}
.meas tran v_{{ bench.name }}_fall FIND v(pin_{{ bench.name }}) AT={t2+window}
{% endfor %}
.control
echo step 0
tran {{ step }} {{ tend }} 0 {{ step }}
echo end 0
quit
.endc
.end
