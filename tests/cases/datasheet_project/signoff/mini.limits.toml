# small limits file for the datasheet table tests
kind = "models"

[[spec]]
name   = "gain"
figure = "loop.gain"
min    = 10
unit   = "dB"
about  = "Loop gain"

[[spec]]
name   = "delay"
figure = "loop.delay_ns"
max    = 5
unit   = "ns"
about  = "Delay after enable"

[[spec]]
name      = "offset_3sigma"
figure    = "loop.offset_ps"
min       = -15
max       = 15
unit      = "ps"
samples   = 16
statistic = "3sigma"
stretch   = true
about     = "Offset under mismatch"

[[spec]]
name   = "model_agreement"
figure = "model.lock_error_pct"
max    = 25
unit   = "%"
about  = "Model against transistors"
