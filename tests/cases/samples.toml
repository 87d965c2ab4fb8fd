include = "signoff/mdac.limits.toml"

[[cell]]
name = "ota"
schematic = ["build/cells/ota.spice"]
layout = "build/gds/ota.gds"

[[cell]]
name = "mdac"
layout = ""

[[bench]]
name = "step"
deck = "benches/step.sp"
cell = ["ota"]

[[spec]]
name = "step_error_mc"
figure = "step.step_error_mv"
cell = "ota"
samples = 40
corners = ["tt", "ss_hot", "ff_hot"]
reason = "the step bench under mismatch, run once outside CI"
max = 0.35
unit = "mV"

[[bench]]
name = "cmfb"
deck = "benches/cmfb.sp"
cell = ["ota"]

[[spec]]
name = "cm_settling_mc"
figure = "cmfb.cm_error_mv"
cell = "ota"
samples = 40
corners = ["ff_hot_hv"]
reason = "the common-mode loop under mismatch at its corner of least room, run once outside CI"
max = 5
unit = "mV"
