[[spec]]
name = "temperature_coefficient"
figure = "tc.tc_ppm"
max = 220

[[spec]]
name = "temperature_coefficient_goal"
figure = "tc.tc_ppm"
max = 120
stretch = true

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55

[[spec]]
name = "open_loop_gain"
figure = "loop.a0_db"
min = 60

[[spec]]
name = "open_loop_gain_low_supply"
figure = "loop.a0_db"
min = 60
at = { vdd = 1.6 }

[[spec]]
name = "trim_range"
figure = "dac.trim_range_mv"
min = 16

[[spec]]
name = "core_startup"
figure = "corestart.start_us"
max = 40
at = { ramp = [1e-5, 1e-3] }
