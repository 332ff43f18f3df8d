# Cell table of the Verilog writer case

[[cell]]
name = "probe_buf"
kind = "gate"
pairs = ["A"]
output = "Y"
function = "A"
arcs = [{pin = "A"}]

[[cell]]
name = "probe_and"
kind = "gate"
pairs = ["A", "S"]
output = "Y"
function = "A&S"
arcs = [{pin = "A", when = "S"}]
