# rows for the crossing table tests

[[spec]]
name = "window"
figure = "pumps.window_v"
min = 0.5
max = 1.2
unit = "V"

[[spec]]
name = "leak"
figure = "pumps.leak_pa"
max = 300
unit = "pA"

[[spec]]
name = "decisions"
figure = "sampler.decisions_fit"
min = 1
unit = "pass"
corners = ["typical"]
reason = "a case for the corner note"
