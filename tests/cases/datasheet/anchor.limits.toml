# Limits of the datasheet test case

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
vdd = 1.69
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.91
temp = 65

[[spec]]
name = "vout_mean_min"
figure = "ramp.vout_mean_min"
min = 1.69
unit = "V"
about = "Lowest output mean over the ramp"

[[spec]]
name = "ripple"
figure = "ripple.ripple_mv"
max = 50
unit = "mV"
about = "Output ripple at 3.5 V input"

[[spec]]
name = "droop"
figure = "droop.droop_mv"
max = 40
unit = "mV"
about = "Output droop for a load step"

[[spec]]
name = "efficiency"
figure = "efficiency.efficiency_pct"
min = 50
unit = "%"
about = "Efficiency at 1.6 V input and 20 uA"

[[spec]]
name = "trip_sigma"
figure = "trip.offset_mv"
stretch = true
unit = "mV"
about = "Trip offset, one sigma"

[[spec]]
name = "noise_estimate"
figure = "noise.vout_noise_uv"
stretch = true
unit = "uV"
about = "Output noise estimate"

[[spec]]
name = "model_efficiency"
figure = "model.efficiency_pct"
stretch = true
unit = "%"
about = "Model efficiency"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
about = "Failed checks in the logic bench"

[[goal]]
figure = "vout_low_with_offset"
value = "spec.vout_mean_min - 3 * spec.trip_sigma / 1000"
min = 1.69

[[goal]]
figure = "model_agreement_points"
value = "abs(spec.model_efficiency - spec.efficiency)"
max = 3
