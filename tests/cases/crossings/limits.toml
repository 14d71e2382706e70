[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "centre"
figure = "function.err_pct"
max = 5
unit = "%"
corners = ["tt"]

[[spec]]
name = "band"
figure = "function.iout_na"
min = 14
max = 28
unit = "nA"

[[spec]]
name = "band_mismatch"
figure = "function.iout_na"
min = 14
max = 28
unit = "nA"
samples = 40
