# Rows of the datasheet table case
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "step"
figure = "tran.undershoot_mv"
max = 40
unit = "mV"
about = "Undershoot, 0.5 to 50 mA"
at = {esr = [0.005, 0.05]}

[[spec]]
name = "margin"
figure = "stab.pm_deg"
min = 45
unit = "deg"
about = "Phase margin"
at = {iload = [5e-5, 5e-4, 5e-2], esr = [0.005, 0.05]}
corners = ["tt"]
reason = "a case with one corner"

[[bench]]
name = "tran"
deck = "tran.sp"

[[spec]]
name = "static"
figure = "dc.vout_v"
min = 1.176
max = 1.224
unit = "V"
about = "Static output"
at = {vdd = [3.0, 3.6]}

[[spec]]
name = "static_mc"
figure = "dc.vout_v"
min = 1.176
max = 1.224
unit = "V"
about = "Static output over mismatch"
samples = 30

[[spec]]
name = "model"
figure = "model.error_pct"
max = 20
unit = "%"
about = "Model against the transistors"

[[spec]]
name = "count"
figure = "soa.over"
max = 0
about = "Devices over the rating"
stretch = true
