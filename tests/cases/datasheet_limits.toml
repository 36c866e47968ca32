# small limits file for tests/datasheet.test
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vcm = 0.6}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
params = {vcm = 0.54}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
params = {vcm = 0.66}

[[spec]]
name = "gain"
figure = "main.gain"
min = 1.98
max = 2.02
unit = "V/V"
about = "differential gain"

[[spec]]
name = "err"
figure = "settle.err_mv"
max = 0.8
unit = "mV"
about = "settling error"

[[spec]]
name = "psr"
figure = "psr.psr_db"
min = 40
samples = 3
corners = ["tt"]
reason = "seeds at tt"
unit = "dB"
about = "supply rejection"

[[spec]]
name = "noise"
figure = "noise.vin_uvrms"
max = 200
at = {temp = 85}
unit = "uVrms"
about = "noise at 85 C"

[[spec]]
name = "model"
figure = "model.err_mv"
max = 2
unit = "mV"
about = "model against transistors"
