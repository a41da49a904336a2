OTA power-up with its own common-mode loops

* Every node starts at 0 V (uic) while VDD ramps up in 1 us, and the cell's switched-capacitor loops alone bring
* both common modes to their targets; CMFB1 and CMFB2 reach nothing outside the cell. The bias replicas carry
* their full current from the start, so their gates follow VDD during the ramp.
.param gap=20n edge=2n

VDD vdd 0 pwl(0 0 1u {vdd})
VBP2 vbp2 0 {vbp2}
VBN3 vbn3 0 {vbn3}
VCM vcm 0 {vcm}
VINP inp 0 {vcmi}
VINN inn 0 {vcmi}

* non-overlapping clocks, phase 1 then phase 2 in each period, gaps of {gap} between the half-supply crossings
VP1 p1 0 pulse(0 {vdd} {gap/2 - edge/2} {edge} {edge} {tp/2 - gap - edge} {tp})
VP1B p1b 0 pulse({vdd} 0 {gap/2 - edge/2} {edge} {edge} {tp/2 - gap - edge} {tp})
VP2 p2 0 pulse(0 {vdd} {tp/2 + gap/2 - edge/2} {edge} {edge} {tp/2 - gap - edge} {tp})
VP2B p2b 0 pulse({vdd} 0 {tp/2 + gap/2 - edge/2} {edge} {edge} {tp/2 - gap - edge} {tp})

xdut inp inn outp outn o1p o1n cmfb1 cmfb2 vcm vo1 vbp0 vbp2 vbn3 vbn4 vbp6 vbp7 p1 p1b p2 p2b vdd 0 dsm2_ota1
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

.tran 10n {periods*tp} uic

.control
set filetype=binary
run
let out_cm = (v(outp) + v(outn)) / 2 - v(vcm)
let o1_cm = (v(o1p) + v(o1n)) / 2 - v(vo1)
write startup.raw out_cm o1_cm v(o1p) v(o1n) v(outp) v(outn)
.endc
.end
