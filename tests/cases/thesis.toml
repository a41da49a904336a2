# The thesis's power optimisation case as the worked example gives it
[budget.thesis]
osr = 32
total_db = -103.0
reference_v2 = 1.28
vdd = 3.3
temperature_k = 300.0
gamma = 4.0
b_par = 0.3
alpha = [0.5, 0.5, 0.5]
b = [1.0, 0.0, 2.0]
n = [4.0, 4.0, 4.0]
slew_v_per_us = [470.0, 430.0, 520.0]
