kind = "models"

[[spec]]
name = "function_tt"
figure = "rx.cg_db"
min = 12
unit = "dB"
corners = ["tt"]
reason = "typical alone"
about = "conversion gain at typical"

[[spec]]
name = "s11_wide"
figure = "lna.s11_wide_max_db"
max = -10
unit = "dB"
stretch = true
about = "worst S11 from 75 to 92 GHz"

[[spec]]
name = "conversion_gain"
figure = "rx.cg_db"
min = 12
unit = "dB"
about = "conversion gain"

[[spec]]
name = "s11"
figure = "lna.s11_max_db"
max = -10
unit = "dB"
about = "worst S11 from 78 to 88 GHz"

[[spec]]
name = "p1db"
figure = "model.p1db_dbm"
min = -25
unit = "dBm"
about = "input P1dB on the model"
