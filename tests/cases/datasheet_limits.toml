[[spec]]
name = "monotonic"
figure = "transfer.min_step_mv"
min = 5

[[spec]]
name = "power"
figure = "column.power_uw"
max = 120

[[spec]]
name = "overrange"
figure = "vref_load.overrange_min_step_mv"
min = -2

[[spec]]
name = "log_slope"
figure = "transfer.slope_1n_10n_mv"
min = 65
max = 100
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.error_mv"
max = 20
