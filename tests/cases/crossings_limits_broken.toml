# an unclosed table header

[[spec]
name = "leak"
figure = "pumps.leak_pa"
max = 300
