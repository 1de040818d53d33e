* knoll self-test: RC low pass with a current glitch on the output before the input edge
{% import "bench.j2" as bench -%}
.option noinit norefvalue
.param ramp={{ ramp }} t1={{ t1 }} t2={{ t2 }} tend={{ tend }}

{{ bench.ramp("in", "0", volts) }}
R1 in out {{ resistance }}
C1 out 0 {{ capacitance }}
Iglitch 0 out PULSE(0 {{ glitch.current }} {{ glitch.start }} 1n 1n {{ glitch.width }} 1)

* the same 50% delay, once from the first crossing and once named after the edge
{% for card in cards -%}
{{ bench.crossing(card) }}
{% endfor %}
.meas tran glitch_peak MAX v(out) FROM=0 TO={t1-1p}

{{ bench.sweep(rows, options) }}
.end
