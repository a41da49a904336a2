dsm2_ota1 input-referred noise in the integration phase

* Written in front of this deck by the runner, with the models and the cell:
*   .param vdd     supply (V)
*   .param vcmi    input common mode (V)
*   .param vcm     output common-mode target (V)
*   .param vbp2    PMOS cascode gate (V)
*   .param vbn3    NMOS cascode gate (V)
*   .param cs1     sampling capacitor of one side (F)
*   .param ci1     integrating capacitor of one side (F)
*   .param cload   load on each output (F), the allocation's whole integration-phase load. It already holds the
*                  series Cs1 and Ci1, so the outputs carry more than in the integrator; the band ends three
*                  decades under the unity-gain frequency, where the load does not matter.
* and the bias replicas, fed from node vdd, that set nodes vbp0, vbn4, vbp6, vbp7 and vo1.
*
* The operating point comes from the bench-only loops below, which stand in for the cell's switched-capacitor
* loops (same connections and signs, gain 1, as ota_ac explains). The control nodes are then held by ideal
* sources, so the loops' own switches and capacitors add no noise to the differential output.

* supplies and levels
VDD vdd 0 {vdd}
VBP2 vbp2 0 {vbp2}
VBN3 vbn3 0 {vbn3}
VCM vcm 0 {vcm}
VCMI vcmi 0 {vcmi}

* clocks held in phase 2
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP2 p2 0 {vdd}
VP2B p2b 0 0

* integrator, one side per summing node
* OUTP follows INP through two inverting stages, so each Ci1 closes the loop from one output to the opposite input.
* Cs1 and Ci1 are ideal capacitors of the bench. The far plate of Cs1 sits on the DAC reference in phase 2, which
* is an AC ground, so it goes to vcmi here.
CS1P sump vcmi {cs1}
CS1N sumn vcmi {cs1}
CI1P sumn outp {ci1}
CI1N sump outn {ci1}
CLOADP outp 0 {cload}
CLOADN outn 0 {cload}

* DC bias of the summing nodes
* 1 Tohm puts the pole with Cs1 + Ci1 below 0.1 Hz, and noisy=0 keeps the resistors out of the noise sum.
RBIASP sump vcmi 1e12 noisy=0
RBIASN sumn vcmi 1e12 noisy=0

* noise-free differential source between the summing nodes and the OTA inputs
* .noise refers v(outp,outn) to VREFER, so its inoise is the density at the OTA's own differential input.
VREFER drive 0 DC 0 AC 1
EREFERP inp sump drive 0 0.5
EREFERN inn sumn drive 0 -0.5

XOTA inp inn outp outn o1p o1n cmfb1 cmfb2 vcm vo1 vbp0 vbp2 vbn3 vbn4 vbp6 vbp7 p1 p1b p2 p2b vdd 0 dsm2_ota1

* bench-only common-mode loops
BCMFB1 cmfb1 0 V = v(vbp7) + ((v(o1p) + v(o1n)) / 2 - v(vo1))
BCMFB2 cmfb2 0 V = v(vbp6) + ((v(outp) + v(outn)) / 2 - v(vcm))

.control
op
let o1_cm_mv = 1000 * ((v(o1p) + v(o1n)) / 2 - v(vo1))
let out_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let out_diff_mv = 1000 * (v(outp) - v(outn))
print o1_cm_mv out_cm_mv out_diff_mv
noise v(outp,outn) vrefer dec 50 1 10meg
setplot noise1
set nobreak
print inoise_spectrum
.endc
