[[spec]]
name = "iq"
figure = "power_up.iq_ua"
max = 50
unit = "uA"

[[spec]]
name = "phase_margin"
figure = "loop_ac.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "sense_timeout"
figure = "sense_timeout.timeout_us"
min = 300
max = 1000
unit = "us"

[[spec]]
name = "drift"
figure = "trim.drift_ppm"
max = 50
unit = "ppm/C"
