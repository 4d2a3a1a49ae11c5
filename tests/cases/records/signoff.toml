# synthetic configuration for the datasheet's tests; its benches name the project's own decks

include = "tests/cases/records/limits.toml"

[library]
cells = ["koumix_tca", "koumix_divider", "koumix_core", "koumix_opamp", "koumix_bias"]
schematic = "circuit/{cell}.spice"

[[cell]]
name = "koumix_core"
layout = "build/core/koumix_core.gds"
extracted = "build/core/koumix_core.spice"

[[bench]]
name = "rx"
deck = "bench/rx.sp"

[[bench]]
name = "loop"
deck = "bench/loop.sp"

[[bench]]
name = "startup"
deck = "bench/startup.sp"

[[bench]]
name = "tca"
deck = "bench/tca.sp"

[[bench]]
name = "lo"
deck = "bench/lo.sp"

[[bench]]
name = "biquad"
deck = "bench/biquad.sp"

[[bench]]
name = "noise"
command = "python3 bench/noise.py"
cell = ["koumix_bias", "koumix_tca", "koumix_divider", "koumix_core", "koumix_opamp"]

[[bench]]
name = "mc_ir"
command = "python3 bench/mc_ir.py"

[[bench]]
name = "mc_iip2"
command = "python3 bench/mc_iip2.py"

[[bench]]
name = "model"
command = "python3 bench/model.py"

[[spec]]
name = "tca_gain_equation"
about = "Gain equation from the transconductor's g_m per side"
figure = "tca.cg_eq_db"
min = 27
max = 33
unit = "dB"

[[spec]]
name = "tca_headroom"
about = "Vds - Vdsat of the transconductor's NMOS pair"
figure = "tca.margin_nmos_v"
min = 0.15
unit = "V"

[[spec]]
name = "lo_edges"
about = "LO rise and fall times"
figure = "lo.lo_edge_ps"
max = 125
unit = "ps"

[[spec]]
name = "lo_duty_image_rejection"
about = "Image rejection that the LO timing allows"
figure = "lo.lo_ir_db"
min = 35
unit = "dB"
at = {duty = [0.495, 0.505]}

[[spec]]
name = "biquad_bandwidth"
about = "-3 dB corner of the biquad alone"
figure = "biquad.f3db_mhz"
min = 1.5
max = 2.7
unit = "MHz"

[[spec]]
name = "iip2_floor"
about = "Floor of the IIP2 bench without mismatch"
figure = "mc_iip2.iip2_raw_dbm"
min = 55
unit = "dBm"
corners = ["tt"]
at = {vdd = 1.4, iip2_bar_dbm = 35, iip2_stretch_dbm = 45}
