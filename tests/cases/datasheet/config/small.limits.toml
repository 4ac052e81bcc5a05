kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "access_time"
figure = "macro.t_clk_q_ns"
max = 8
unit = "ns"
about = "clock to output"

[[spec]]
name = "bitline_differential"
figure = "macro.dv_bl_mv"
min = 90
unit = "mV"
about = "bitline differential at sense enable"

[[spec]]
name = "offset_procedure"
figure = "procedure.err_mv"
samples = 3
max = 3
unit = "mV"
corners = ["tt"]
reason = "set at typical"
about = "procedure against the direct sweep"

[[spec]]
name = "model_agreement"
figure = "model.dv_err_pct"
max = 10
unit = "%"
about = "model against the transistors"
