# a limit written as text

[[spec]]
name = "leak"
figure = "pumps.leak_pa"
max = "300"
unit = "pA"
