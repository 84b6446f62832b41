# datasheet case limits
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vref = 0.9, vcm = 0.45}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vref = 0.9, vcm = 0.45}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vref = 0.9, vcm = 0.45}

[[spec]]
name = "gain"
figure = "loop.gain"
min = 0.93
about = "closed-loop gain of the residue transfer"

[[spec]]
name = "margin"
figure = "loop.margin_deg"
min = 55
unit = "deg"
about = "phase margin of the residue buffer"

[[spec]]
name = "margin_stretch"
figure = "loop.margin_deg"
min = 110
unit = "deg"
stretch = true
corners = ["tt"]
reason = "a stretch goal at the typical corner"

[[spec]]
name = "error_typical"
figure = "converter.error_lsb"
max = 0.75
unit = "LSB"
corners = ["tt"]
reason = "the main function at the typical corner"
about = "worst DC error against ideal"

[[spec]]
name = "error"
figure = "converter.error_lsb"
max = 0.75
unit = "LSB"
about = "worst DC error against ideal"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 64
unit = "dB"
samples = 2
corners = ["tt", "ss_hot", "ff_cold"]
about = "real-number model, -1 dBFS tone"

[[spec]]
name = "sndr_stretch"
figure = "model.sndr_db"
min = 66
unit = "dB"
stretch = true
corners = ["tt"]
reason = "a stretch goal at the typical corner"

[[spec]]
name = "power"
figure = "power.total_uw"
max = 100
unit = "uW"
corners = ["tt"]
reason = "power is bounded at the typical corner only"
about = "analog, reference charge and logic"
