# limits with a specification row and no corner
kind = "analog"

[[spec]]
name = "s11"
figure = "sp.s11_max_db"
max = -10
unit = "dB"
