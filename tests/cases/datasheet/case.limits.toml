# Test case of rebanto.datasheet: a small limits file in the form of the locked ones (rows only).
kind = "models"
kit = "sky130"

[[spec]]
name = "gain"
about = "Transducer gain at 2.45 GHz"
figure = "sp.gt_db"
min = 10
unit = "dB"

[[spec]]
name = "flatness"
about = "Largest gain deviation, 2.40 to 2.50 GHz"
figure = "sp.flat_db"
max = 1
unit = "dB"

[[spec]]
name = "mu_dm"
about = "Least Mu | differential mode"
figure = "sp.mu_dm"
min = 1

[[spec]]
name = "compression"
about = "Gain compression at 3 dBm output"
figure = "comp.comp_db"
max = 1
unit = "dB"
corners = ["ss_hot"]
reason = "test case: one corner"

[[spec]]
name = "gain_mismatch"
about = "Transducer gain under mismatch"
figure = "sp.gt_db"
min = 10
unit = "dB"
samples = 3

[[spec]]
name = "band_1db"
about = "Largest gain deviation, 2.30 to 2.60 GHz"
figure = "sp.flat_wide_db"
max = 1
unit = "dB"
stretch = true

[[spec]]
name = "model_agreement"
about = "Model gain against the transistors"
figure = "model.gain_err_db"
max = 0.5
unit = "dB"
