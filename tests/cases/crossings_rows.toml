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

[[spec]]
name = "vtrim_ends_temperature_coefficient"
figure = "tc.tc_ppm"
max = 220
at = { vtrim = [0, 63] }

[[spec]]
name = "vtrim_ends_phase_margin"
figure = "loop.pm_deg"
min = 55
at = { vtrim = [0, 63] }

[[spec]]
name = "vtrim_step_least"
figure = "trim.step_min_pct"
min = 0.30

[[spec]]
name = "offset_untrimmed"
figure = "startup.vos_untrimmed_mv"
samples = 16
at = { vtrim = [0, 63] }
