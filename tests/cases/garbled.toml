name = "dsm2"
kit = "sky130"
[modulator
order = 2
