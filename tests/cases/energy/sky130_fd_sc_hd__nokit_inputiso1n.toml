# an isolation cell that clamps X high, so toggling A with SLEEP_B low leaves X at VPWR
family = "isolation"
netlist = "spice"

[axes]
VPWR = "VPWR"

[rails.VPWR]
pg_type = "primary_power"
bias = "VPB"

[rails.VGND]
pg_type = "primary_ground"
bias = "VNB"

[rails.VPB]
pg_type = "nwell"
tie = "VPWR"

[rails.VNB]
pg_type = "pwell"
tie = "VGND"

[pins.A]
direction = "input"
power = "VPWR"
ground = "VGND"
role = "isolation_data"

[pins.SLEEP_B]
direction = "input"
power = "VPWR"
ground = "VGND"
role = "isolation_enable"
asserted = 0

[pins.X]
direction = "output"
power = "VPWR"
ground = "VGND"
function = "A | !SLEEP_B"

[[arcs]]
related = "A"
output = "X"
sense = "positive_unate"

[[arcs]]
related = "SLEEP_B"
output = "X"
sense = "negative_unate"
when = { A = 0 }

[estimate]
edge_ps = 10.0
rise_ps_per_ff = 40.0
fall_ps_per_ff = 12.0
delay_ps = 800.0
