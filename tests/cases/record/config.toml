# Record test configuration
kind = "models"
kit = "ihp-sg13g2"
name = "record-case"

[[corner]]
name = "hot"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "cold"
process = "ss"
vdd = 1.32
temp = -20

[[bench]]
name = "bench"
deck = "benches/bench.sp"

[[spec]]
name = "settle"
figure = "bench.settle_us"
max = 1
unit = "us"

[[spec]]
name = "leak"
figure = "bench.leak_ua"
max = 40
unit = "uA"
corners = ["hot"]

[[spec]]
name = "hits"
figure = "bench.hits"
min = 1
max = 1
samples = 2
