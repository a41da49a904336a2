* Test stand-in of dsm2_cmp from ideal elements for the offset bench tests: rise 2 ns, fall 5 ns, 20 uA with the clock low, 35 uA with it high.
.subckt dsm2_cmp INP INN CLK DOUT DOUTB VDD VSS

* input sign
bsign sign VSS v={v(INP) > v(INN) ? v(VDD, VSS) : 0}

* master-slave sample on the rising clock
* The master is buffered so that closing the slave switch shares no charge between the two capacitors.
ehalf half VSS VDD VSS 0.5
smaster sign master half CLK track
cmaster master VSS 1p
ecopy copy VSS master VSS 1
sslave copy slave CLK half track
cslave slave VSS 1p
.model track sw(vt=0 vh=0 ron=1 roff=1e12)

* delayed copies
* An RC step crosses half its swing after RC*ln(2). RC stages are used instead of ideal delay lines because
* ngspice stepped over the delayed edge of a T line and the measured time moved by up to 0.12 ns.
edrive drive VSS slave VSS 1
rfast drive fast {2n/(1p*ln(2))}
cfast fast VSS 1p
rslow drive slow {5n/(1p*ln(2))}
cslow slow VSS 1p

* OR, so the fall is the slower edge
bout DOUT VSS v={max(v(fast, VSS), v(slow, VSS))}
boutb DOUTB VSS v={v(VDD, VSS) - v(DOUT, VSS)}

* supply draw by clock level
bsupply VDD VSS i={v(CLK) > v(half) ? 35u : 20u}
.ends dsm2_cmp
