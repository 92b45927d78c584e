# a row with no limit

[[spec]]
name = "leak"
figure = "pumps.leak_pa"
unit = "pA"
