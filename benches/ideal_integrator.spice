Ideal-OTA switched-capacitor integrator, one sampling phase and one long integration phase

* Single-ended, so out stands for the differential output and the step and slew rate are differential figures.
* douse.model.settling_check rewrites these values for each case. As written they are its small linear case.
.param cs=4p ci=16p cp=0.5p vin=50m vdac=0
.param unity=0.8meg ratio=0.55 slew=1e6 gain=1e4 ca=1p
.param tphase=1.913u tgap=40n tread=1.913u maxstep=1.8n

* derived values
.param twopi=6.283185307179586
.param gm={twopi*unity*ca} imax={slew*ca} rout={gain/gm} tauz={ratio/(twopi*unity)}
.param t1=20n t2={t1 + tphase + tgap} tend={t2 + 10*tphase + 20n}

* clocks
* A switch closes as its control rises through 0.7 and opens as it falls through 0.3, so with 1 ns edges a pulse
* that starts 0.7 ns early and is tphase - 1 ns wide closes it for exactly tphase.
* Phase 2 runs ten times longer than tphase, so the output at tphase into it and its final value come from one run.
vphi1 phi1 0 pulse(0 1 {t1 - 0.7n} 1n 1n {tphase - 1n} {2*tend})
vphi2 phi2 0 pulse(0 1 {t2 - 0.7n} 1n 1n {10*tphase - 1n} {2*tend})
* Without hysteresis a switch closing across a large step stopped the run with timestep too small.
.model sw sw vt=0.5 vh=0.2 ron=1 roff=1e12

* input and DAC levels, reference at ground
vinput in 0 {vin}
vlevel dac 0 {vdac}

* sampling capacitor, bottom plate to the summing node
s1 in top phi1 0 sw
s2 0 bottom phi1 0 sw
s3 dac top phi2 0 sw
s4 bottom sum phi2 0 sw
csample top bottom {cs}
cpar sum 0 {cp}
cint sum out {ci}

* OTA macromodel, non-inverting input at the reference
* The output adds tauz dV(a)/dt, written out from the current into ca instead of ddt(), so the zero at
* unity/ratio costs no numerical derivative.
bgm 0 a i=imax*tanh(gm*(0 - v(sum))/imax)
ra a 0 {rout}
cota a 0 {ca}
bout out 0 v=v(a) + tauz/ca*(imax*tanh(gm*(0 - v(sum))/imax) - v(a)/rout)

* accuracy
* maxstep is 1/200 of the closed-loop time constant. Against reltol=1e-8, vntol=1e-11 and a fifth of maxstep the
* settling error moved by 2e-5 of itself, and trapezoidal integration moved it by 3e-5.
.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
.tran 1n {tend} 0 {maxstep}

* output tread into phase 2 against its final value
.meas tran out_read find v(out) at={t2 + tread}
.meas tran out_final find v(out) at={t2 + 10*tphase}
.meas tran remaining param='out_final - out_read'

.end
