# Datasheet test configuration: the tiny limits and one own row over mismatch
include = "tests/cases/datasheet/tiny.limits.toml"

[[spec]]
name = "startup_samples"
about = "Settled output frequency after PD falls, every mismatch sample, over a deliberately long description that runs past the width of the table"
figure = "startup.f_ghz"
min = 1.0
unit = "GHz"
samples = 3
corners = ["slow"]

[[spec]]
name = "stretch_jitter"
about = "Period jitter at 1 GHz"
figure = "jitter.period_jitter_ps"
max = 2.0
unit = "ps"
stretch = true
corners = ["typ"]
