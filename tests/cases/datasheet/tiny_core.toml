# Datasheet test core configuration

kind = "analog"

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
name = "core_ratio"
about = "Crossing frequency over ring frequency, on the extracted core"
figure = "core.ratio"
min = 2.97
max = 3.03
