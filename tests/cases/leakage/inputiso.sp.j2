* {{ cell }} settled supply current at {{ state }}, by a long transient
.lib "{{ models }}" {{ process }}

{{ netlist }}
.temp {{ temperature }}
* gear, because the trapezoidal rule rings on the source current once the step is long
.option gmin={{ gmin }} method=gear

* one source per rail, its well included
Vsupply VPWR 0 {{ high }}
Vground VGND 0 0

* each input starts at its other level and steps to the state at 1 ns
{% for pin, (start, level) in inputs.items() -%}
V{{ pin }} {{ pin }} 0 PWL(0 {{ start }} {{ switch }} {{ start }} {{ switch_end }} {{ level }})
{% endfor %}
Xdut {{ nodes | join(' ') }} {{ cell }}

.control
tran {{ tstep }} {{ tend }} 0 {{ tmax }}
meas tran current_half find i(Vsupply) at={{ half }}
meas tran current_end find i(Vsupply) at={{ tend }}
meas tran x_end find v(X) at={{ tend }}
quit
.endc
.end
