dsm2_ota1 open-loop response in the integration phase

* The operating point comes from bench-only continuous-time copies of both common-mode loops. Each B source
* drives its control port from the loop's refresh bias plus the common-mode error, with the connection and sign
* of the cell's own loop, so the switched-capacitor loops inside only load the outputs. The gain is 1 because a
* settled switched-capacitor loop holds exactly that: its refresh and sense capacitors end with equal voltages,
* so the control port sits at the bias plus the sensed error. A larger gain would hide the error the real loop
* leaves, and through the sense capacitors it closes a common-mode loop of its own above unity.
.param loop_gain=1

VDD vdd 0 {vdd}
VBP2 vbp2 0 {vbp2}
VBN3 vbn3 0 {vbn3}
VCM vcm 0 {vcm}

* clocks held in phase 2
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP2 p2 0 {vdd}
VP2B p2b 0 0

* differential drive at the input common mode
VINP inp 0 DC {vcmi} AC 0.5
VINN inn 0 DC {vcmi} AC 0.5 180

xdut inp inn outp outn o1p o1n cmfb1 cmfb2 vcm vo1 vbp0 vbp2 vbn3 vbn4 vbp6 vbp7 p1 p1b p2 p2b vdd 0 dsm2_ota1
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

BCMFB1 cmfb1 0 V = v(vbp7) + {loop_gain} * ((v(o1p) + v(o1n)) / 2 - v(vo1))
BCMFB2 cmfb2 0 V = v(vbp6) + {loop_gain} * ((v(outp) + v(outn)) / 2 - v(vcm))

.control
op
print v(o1p) v(o1n) v(outp) v(outn) v(vo1) v(vcm) v(cmfb1) v(cmfb2)
ac dec 100 0.1 1e9
let gain_re = real(v(outp) - v(outn))
let gain_im = imag(v(outp) - v(outn))
set nobreak
print gain_re
print gain_im
.endc
.end
