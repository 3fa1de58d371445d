# Datasheet test limits: three corners and one row of each kind of limit

kind = "models"

[[corner]]
name = "typ"
process = "tt"

[[corner]]
name = "slow"
process = "ss"

[[corner]]
name = "fast"
process = "ff"

[[spec]]
name = "floor"
about = "Output frequency at Vctrl = VDD"
figure = "span.f_high_ghz"
min = 1.0
unit = "GHz"

[[spec]]
name = "ceiling"
about = "Supply current with PD high"
figure = "pd.idd_ua"
max = 5.0
unit = "uA"

[[spec]]
name = "window"
about = "CLK_OUT frequency over ring frequency"
figure = "function.ratio"
min = 2.97
max = 3.03

[[spec]]
name = "unmeasured"
about = "Time from PD falling to the first full-swing clock edge"
figure = "wake.first_edge_ns"
max = 20.0
unit = "ns"

[[spec]]
name = "agreement"
about = "Largest frequency error of the model against the transistors"
figure = "model.error_pct"
max = 3.0
unit = "%"

[[spec]]
name = "partial"
about = "Supply current at 1.0 GHz"
figure = "supply.idd_ma"
max = 3.0
unit = "mA"
