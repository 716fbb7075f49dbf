kind = "analog"

[[spec]]
name = "s21_low_band"
figure = "sp.s21_low_min_db"
min = ten
unit = "dB"
