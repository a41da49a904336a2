# A small gm/ID grid, written for the table-build tests: two corners, one temperature, two lengths a device.

name = "tiny"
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
temps = [27]
corners = ["tt", "ss"]
corner_vdd = {tt = 1.2, ss = 1.14}

[cells]
top = "tiny"
cmp = "tiny_cmp"

[gmid]
widths = [1.0]
vgs_min = -0.075
vgs_step = 0.075
vgs_max = 1.275
vds = [0.0, 0.6, 1.26]
vsb = [0.0, 1.26]

[gmid.lengths]
nfet_01v8_lvt = [0.5, 1.0]
pfet_01v8_lvt = [0.5, 1.0]
