# 2-1-1 cascade of the thesis's table 3.3, swept in the gain error of the analog a1
[model.cascade]
ga1 = 0.5
gb1 = 0.5
ga2 = 1.0
ga3 = 0.5
a1 = 0.5
b1 = 0.0
a2 = 1.0
b2 = 0.5
last_bits = 3
osr = [16, 24, 32, 48, 64]
mismatch_pct = [0.02, 0.03, 0.05, 0.07, 0.1, 0.15, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0]
amplitude_dbfs = -6.0
# At 2^16 samples the ideal SNDR at OSR 64 moves by 0.9 dB rms from one run to the next, because the D^4-shaped
# noise in band sits in its top few bins. At 2^18 it moves by 0.3 dB.
length_log2 = 18
# Share of the band at the largest OSR
tone_fraction = 0.3
