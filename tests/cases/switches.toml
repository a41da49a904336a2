# A small specification with the three [switches] records, written for the switch tests.

name = "case"
kit = "sky130"

[modulator]
order = 2
bits = 1
fs_hz = 256e3
osr = 128
band_hz = 1e3

[supply]
vdd = 1.2
vdd_min = 1.14
vdd_max = 1.26
temps = [-40, 125]
corners = ["tt", "ss"]

[cells]
top = "dsm2"
cmp = "dsm2_cmp"

[switches.minimum]
about = "smallest gate"
n = {w = 2.0, l = 0.35, nf = 1}
p = {w = 4.0, l = 0.35, nf = 1}
