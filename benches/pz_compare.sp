dsm2_ota1 poles and zeros in the integration phase

* Both control ports are held by sources at cmfb1_held and cmfb2_held, where the continuous-time loops of
* ota_ac settled, so the loops add no poles. The runner writes both in front and checks that the outputs land
* where ota_ac's did.

VDD vdd 0 {vdd}
VBP2 vbp2 0 {vbp2}
VBN3 vbn3 0 {vbn3}
VCM vcm 0 {vcm}

* clocks held in phase 2
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP2 p2 0 {vdd}
VP2B p2b 0 0

* .pz puts its own source between INP and INN, so INP is fed only through a large resistor. A source on each
* input would short that source and spoil every root.
VINN inn 0 {vcmi}
RINP inn inp 1e12

xdut inp inn outp outn o1p o1n cmfb1 cmfb2 vcm vo1 vbp0 vbp2 vbn3 vbn4 vbp6 vbp7 p1 p1b p2 p2b vdd 0 dsm2_ota1
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

VCMFB1 cmfb1 0 {cmfb1_held}
VCMFB2 cmfb2 0 {cmfb2_held}

.control
op
print v(o1p) v(o1n) v(outp) v(outn)
pz inp inn outp outn vol pz
print all
.endc
.end
