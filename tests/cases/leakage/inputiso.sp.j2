* {{ cell }} settled supply current of every input state at VPWR {{ high }} V, by a long transient
.lib "{{ models }}" {{ process }}

{{ netlist }}
.temp {{ temperature }}
* gear, because the trapezoidal rule rings on the source current once the step is long
.option gmin={{ gmin }} method=gear

Vground VGND 0 0

{% for bench in benches -%}
* {{ bench.state }}, its own supply with its well, inputs stepping from their other level at 1 ns
V{{ bench.name }} {{ bench.name }}_VPWR 0 {{ high }}
{% for pin, (start, level) in bench.inputs.items() -%}
V{{ bench.name }}_{{ pin }} {{ bench.name }}_{{ pin }} 0 PWL(0 {{ start }} {{ switch }} {{ start }} {{ switch_end }} {{ level }})
{% endfor -%}
X{{ bench.name }} {{ bench.nodes | join(' ') }} {{ cell }}

{% endfor -%}
.control
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
{% for bench in benches -%}
meas tran {{ bench.name }}_current_half find i(V{{ bench.name }}) at={{ half }}
meas tran {{ bench.name }}_current_end find i(V{{ bench.name }}) at={{ tend }}
meas tran {{ bench.name }}_x_end find v({{ bench.name }}_X) at={{ tend }}
{% endfor -%}
quit
.endc
.end
