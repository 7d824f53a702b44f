kind = "analog"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "gain_mc"
figure = "ac.gain_db"
min = 50
unit = "dB"
samples = 3
about = "DC gain in every mismatch sample."

[[spec]]
name = "pm_mc"
figure = "ac.pm_deg"
min = 60
unit = "deg"
samples = 3
at = {ldiff = ["1p", "2p"]}

[[spec]]
name = "iq_mc_ff_hot"
figure = "quiescent.iq_ua"
max = 30
unit = "uA"
samples = 3
corners = ["ff_hot"]

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 3
unit = "mV"
samples = 3
statistic = "sigma"
stretch = true
