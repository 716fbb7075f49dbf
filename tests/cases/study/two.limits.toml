kind = "analog"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "s21_low_band"
figure = "sp.s21_low_min_db"
min = 10
unit = "dB"

[[spec]]
name = "nf_low_band"
figure = "noise.nf_low_max_db"
max = 5.5
unit = "dB"

[[spec]]
name = "iip3_7g"
figure = "iip3.iip3_7g_dbm"
min = -12
stretch = true
