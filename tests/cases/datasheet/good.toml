include = "tests/cases/datasheet/corners.toml"
name = "beicap_rx"

[[bench]]
name = "logic"
command = "true"
no_corners = "RTL has no process corner"

[[spec]]
name = "boost_code31_wire2x"
figure = "ctle.boost_code31_db"
min = 12
unit = "dB"
about = "boost at code 31 with wires doubled"
corners = ["ss"]
reason = "set at the slow corner"
at = {temp = 105, wire = 2}

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
about = "failed cases"
corners = ["tt"]
reason = "RTL has no process corner"

[[spec]]
name = "channel17_loss"
figure = "channel.loss17_6g_db"
min = 17
max = 17.5
unit = "dB"
about = "longer cable"
corners = ["tt"]
reason = "bench model"
stretch = true

[[spec]]
name = "opening_1e12_wire2x"
figure = "blocks.opening_1e12_ui"
min = 0.25
unit = "UI"
at = {wire = 2}
about = "opening on the model fitted with wires doubled"
