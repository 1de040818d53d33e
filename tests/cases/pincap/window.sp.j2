* pin capacitance of {{ cell }} over the input ramp, through a sense resistor
.lib "{{ models }}" tt

{{ netlist }}
.temp 25
.option noinit norefvalue method=gear reltol=1e-4

.param t1={{ t1 }} ramp={{ ramp }} t2={{ t2 }}

{% for net, volts in rails.items() -%}
V{{ net }} {{ net }} 0 {{ volts }}
{% endfor %}
* the drop across the sense resistor is tens of microvolts, far below the pin's swing
Vdrive drive 0 PWL(0 0 {t1} 0 {t1+ramp} {{ swing }} {t2} {{ swing }} {t2+ramp} 0)
Rsense drive pin {{ sense }}
Xdut {{ nets | join(' ') }} {{ cell }}

.control
tran {{ step }} {{ tend }} 0 {{ step }}
let current = (v(drive) - v(pin)) / {{ sense }}
set wr_singlescale
set wr_vecnames
wrdata {{ output }} current v(pin)
quit
.endc
.end
