# Configuration of the datasheet test case

include = "tests/cases/datasheet/anchor.limits.toml"

[[spec]]
name = "stage_node_min"
figure = "stage.node_min_v"
min = -0.3
unit = "V"
about = "Lowest flying node"

[[spec]]
name = "stage_node_max"
figure = "stage.node_max_v"
max = 5.0
unit = "V"
about = "Highest flying node"

[[spec]]
name = "reset_change_ratio"
figure = "reset_change.ratio_index"
min = 2
max = 2
corners = ["tt"]
about = "Ratio index after a ratio change"
