[[spec]]
name = "offset_cal"
figure = "cal.offset_mv"
min = -0.5
max = 0.5
unit = "mV"

[[spec]]
name = "supply_current"
figure = "coder.idd_ua"
max = 150
unit = "uA"

[[spec]]
name = "offset_raw"
figure = "cal.offset_raw_mv"
unit = "mV"
stretch = true

[[spec]]
name = "gain_tracking"
figure = "model.gain_tracking_db"
max = 0.1
unit = "dB"
