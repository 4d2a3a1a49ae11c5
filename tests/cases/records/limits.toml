# synthetic rows for the datasheet's tests, in the form of the locked limits

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.4
temp = -10
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.6
temp = 70
res = "low"
cap = "low"

[[spec]]
name = "function"
about = "Q leads I by 90 degrees"
figure = "rx.iq_phase_deg"
min = 80
max = 100
unit = "deg"

[[spec]]
name = "conversion_gain"
about = "Conversion gain at 1 MHz, I and Q"
figure = "rx.cg_db"
min = 27
max = 33
unit = "dB"

[[spec]]
name = "noise_figure"
about = "DSB noise figure at 1 MHz"
figure = "noise.nf_db"
max = 9
unit = "dB"

[[spec]]
name = "noise_figure_stretch"
about = "DSB noise figure at 1 MHz"
figure = "noise.nf_db"
max = 7
unit = "dB"
stretch = true

[[spec]]
name = "image_rejection"
about = "Image rejection without mismatch"
figure = "rx.ir_db"
min = 35
unit = "dB"

[[spec]]
name = "image_rejection_model"
about = "Image rejection from the model, share of samples"
figure = "mc_ir.ir_ok"
min = 0.9
samples = 20
statistic = "mean"
at = {vdd = 1.4, ir_bar_db = 28}

[[spec]]
name = "iip2_model"
about = "Uncalibrated IIP2 from the model, share of samples"
figure = "mc_iip2.iip2_ok"
min = 0.9
samples = 20
statistic = "mean"
at = {vdd = 1.4, iip2_bar_dbm = 35, iip2_stretch_dbm = 45}

[[spec]]
name = "supply_current"
about = "Supply current at 1.5 V"
figure = "rx.idd_ma"
max = 10
unit = "mA"
corners = ["tt"]

[[spec]]
name = "model_agreement"
about = "Conversion gain of the model against the transistors"
figure = "model.cg_error_db"
max = 0.5
unit = "dB"

[[spec]]
name = "opamp_stability"
about = "Phase margin of every op-amp loop"
figure = "loop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "bias_startup"
about = "Bias start-up time"
figure = "startup.settle_us"
max = 10
unit = "us"
