* knoll leakage {{ cell }}, {{ rows | length }} rows
.lib "{{ models }}" {{ process }}

{{ netlist }}
.option noinit norefvalue gmin={{ gmin }}
.temp {{ temperature }}

* supply axes and input levels of the first row
.param {% for axis, volts in rows[0].supply.items() %}{{ axis }}={{ volts }} {% endfor %}
.param {% for pin in inputs %}in_{{ pin }}={{ rows[0].levels[pin] }} {% endfor %}

* rails
{% for rail in rails -%}
V{{ rail.name }} {{ rail.name }} 0 {{ '{' }}{{ rail.value }}{{ '}' }}
{% endfor %}
* inputs held at one state a row, output unloaded
{% for pin in inputs -%}
V{{ pin }} {{ pin }} 0 {in_{{ pin }}}
{% endfor %}
Xdut {{ ports | join(' ') }} {{ cell }}

* current that each supplying rail delivers at the operating point of each row
.control
{% for row in rows -%}
echo step {{ loop.index0 }}
{% for name, value in row.params -%}
alterparam {{ name }}={{ value }}
{% endfor -%}
reset
op
{% for source in sources -%}
let leak_{{ source | lower }} = -i(V{{ source }})
{% endfor -%}
print {% for source in sources %}leak_{{ source | lower }} {% endfor %}
echo end {{ loop.index0 }}
{% endfor -%}
quit
.endc
.end
