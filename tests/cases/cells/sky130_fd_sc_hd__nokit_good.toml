family = "isolation"
netlist = "spice"

[axes]
VPWR = "VPWR"

[rails.VPWR]
pg_type = "primary_power"

[rails.VGND]
pg_type = "primary_ground"

[pins.A]
direction = "input"
power = "VPWR"
ground = "VGND"
role = "isolation_data"

[pins.SLEEP]
direction = "input"
power = "VPWR"
ground = "VGND"
role = "isolation_enable"
asserted = 1

[pins.X]
direction = "output"
power = "VPWR"
ground = "VGND"
function = "A & !SLEEP"

[[arcs]]
related = "A"
output = "X"
sense = "positive_unate"

[[arcs]]
related = "SLEEP"
output = "X"
sense = "negative_unate"
when = { A = 1 }

[estimate]
edge_ps = 10.0
rise_ps_per_ff = 9.0
fall_ps_per_ff = 6.0
delay_ps = 800.0
