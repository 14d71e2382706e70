include = "limits.toml"

[[corner]]
name = "ss_1v6_70c"
process = "ss"
vdd = 1.6
temp = 70

[[spec]]
name = "settle"
figure = "startup.settle_us"
unit = "us"
stretch = true
