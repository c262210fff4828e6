[[spec]]
name = "trim_step"
figure = "trim.step_max_ps"
max = 3
unit = "ps"
about = "Trim step"

[[spec]]
name = "trim_step_mismatch"
figure = "trim.step_max_ps"
max = 3
unit = "ps"
about = "Trim step under mismatch"

[[spec]]
name = "comp_offset_sigma"
figure = "comp.offset_mv"
max = 10
unit = "mV"
about = "Offset sigma"

[[spec]]
name = "model_agreement"
figure = "model_fit.delay_error_ps"
max = 1.5
unit = "ps"
about = "Model agreement"
