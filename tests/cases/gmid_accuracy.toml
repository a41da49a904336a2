# Input written for the gm/ID accuracy test: transistor sizings as a designer would read them off the tables.
# Every sizing runs at each corner and temperature below. Finger widths are tabulated ones, L sits both on and
# between the tabulated lengths, and vgs, vds and any vsb above 0 lie between grid points. PMOS biases are magnitudes.

corners = ["tt", "sf"]
temps = [-40, 125]

# nfet_01v8_lvt
[[sizing]]
name = "n_weak"
device = "nfet_01v8_lvt"
w = 1
nf = 8
l = 2.4
vgs = 0.262
vds = 0.37
vsb = 0

[[sizing]]
name = "n_moderate"
device = "nfet_01v8_lvt"
w = 2
nf = 4
l = 0.6
vgs = 0.488
vds = 0.52
vsb = 0

[[sizing]]
name = "n_strong"
device = "nfet_01v8_lvt"
w = 4
nf = 2
l = 1.0
vgs = 0.812
vds = 0.75
vsb = 0

[[sizing]]
name = "n_body"
device = "nfet_01v8_lvt"
w = 2
nf = 3
l = 0.35
vgs = 0.633
vds = 0.41
vsb = 0.17

[[sizing]]
name = "n_long"
device = "nfet_01v8_lvt"
w = 4
nf = 1
l = 4.0
vgs = 0.556
vds = 1.1
vsb = 0.45

# pfet_01v8_lvt
[[sizing]]
name = "p_weak"
device = "pfet_01v8_lvt"
w = 1
nf = 4
l = 1.7
vgs = 0.297
vds = 0.66
vsb = 0

[[sizing]]
name = "p_moderate"
device = "pfet_01v8_lvt"
w = 2
nf = 6
l = 0.8
vgs = 0.522
vds = 0.43
vsb = 0

[[sizing]]
name = "p_strong"
device = "pfet_01v8_lvt"
w = 4
nf = 2
l = 0.5
vgs = 0.938
vds = 0.33
vsb = 0

[[sizing]]
name = "p_short"
device = "pfet_01v8_lvt"
w = 2
nf = 2
l = 0.35
vgs = 0.71
vds = 0.85
vsb = 0.23

[[sizing]]
name = "p_triode"
device = "pfet_01v8_lvt"
w = 1
nf = 10
l = 3.3
vgs = 0.611
vds = 0.15
vsb = 0

# nfet_03v3_nvt
[[sizing]]
name = "h_weak"
device = "nfet_03v3_nvt"
w = 1
nf = 2
l = 0.85
vgs = -0.168
vds = 0.52
vsb = 0

[[sizing]]
name = "h_moderate"
device = "nfet_03v3_nvt"
w = 2
nf = 4
l = 0.64
vgs = 0.037
vds = 0.38
vsb = 0

[[sizing]]
name = "h_strong"
device = "nfet_03v3_nvt"
w = 4
nf = 2
l = 0.5
vgs = 0.462
vds = 0.72
vsb = 0

[[sizing]]
name = "h_body"
device = "nfet_03v3_nvt"
w = 2
nf = 6
l = 0.77
vgs = 0.211
vds = 0.61
vsb = 0.34

# Every tabulated length of each device and the length 10 nm under each one above the first, at one finger width
# and bias. A length under a tabulated one is read between two grid lengths, so a wrong grid length fails there too.
[lengths.nfet_01v8_lvt]
w = 2
vgs = 0.512
vds = 0.43

[lengths.pfet_01v8_lvt]
w = 2
vgs = 0.562
vds = 0.43

[lengths.nfet_03v3_nvt]
w = 2
vgs = 0.312
vds = 0.43

# gm/ID round trips: two gm/ID values per device
[[lookup]]
name = "n_round"
device = "nfet_01v8_lvt"
w = 2
nf = 4
l = 0.8
vds = 0.55
vsb = 0
gm_id = [8, 15]

[[lookup]]
name = "p_round"
device = "pfet_01v8_lvt"
w = 4
nf = 3
l = 1.2
vds = 0.47
vsb = 0
gm_id = [7, 13]

[[lookup]]
name = "h_round"
device = "nfet_03v3_nvt"
w = 1
nf = 6
l = 0.72
vds = 0.5
vsb = 0.1
gm_id = [5, 11]
