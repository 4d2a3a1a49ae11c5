# synthetic crossed corners for the datasheet's tests

kind = "models"
kit = "sky130"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.4
temp = -10
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_high"
process = "ff"
vdd = 1.4
temp = 70
res = "high"
cap = "high"

[[bench]]
name = "rx"
deck = "bench/rx.sp"

[[bench]]
name = "lo"
deck = "bench/lo.sp"

[[bench]]
name = "biquad"
deck = "bench/biquad.sp"

[[spec]]
name = "biquad_bandwidth"
about = "-3 dB corner of the biquad alone"
figure = "biquad.f3db_mhz"
min = 1.5
max = 2.7
unit = "MHz"

[[spec]]
name = "lo_duty_image_rejection"
about = "Image rejection that the LO timing allows"
figure = "lo.lo_ir_db"
min = 35
unit = "dB"
at = {duty = [0.495, 0.505]}

[[spec]]
name = "bandwidth"
about = "-3 dB corner of the whole receiver"
figure = "rx.f3db_mhz"
min = 1.5
max = 2.7
unit = "MHz"
corners = ["ff_hot_high"]
