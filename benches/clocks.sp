dsm2_clkgen clocks: gap between the phases, delayed phases, strobe and supply current

* The runner sets vdd, tp (the clock period), periods, the load of each output from the sizing record (c_p1 ...),
* and tedge, the rise and fall time of CLK.
.param tlow={periods*tp} thigh={tlow + 2u} tend={thigh + 2u}

xdut clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 dsm2_clkgen
vsup vdd 0 {vdd}

* switch gates and wiring that each output drives in dsm2
cp1 p1 0 {c_p1}
cp1b p1b 0 {c_p1b}
cp1d p1d 0 {c_p1d}
cp1db p1db 0 {c_p1db}
cp2 p2 0 {c_p2}
cp2b p2b 0 {c_p2b}
cp2d p2d 0 {c_p2d}
cp2db p2db 0 {c_p2db}
cstrobe strobe 0 {c_strobe}

* 256 kHz at 50 % duty for the given periods, then stopped low and then high
vclk clk held pulse(0 {vdd} {tp/2} {tedge} {tedge} {tp/2 - tedge} {tp} {periods})
vhold held 0 pwl(0 0 {thigh} 0 {thigh + tedge} {vdd})

.tran 10n {tend}
.options reltol=1e-4

.meas tran i_run avg i(vsup) from={tp} to={tlow}
.meas tran i_low avg i(vsup) from={thigh - 1u} to={thigh}
.meas tran i_high avg i(vsup) from={tend - 1u} to={tend}

.control
set filetype=binary
run
write clocks.raw v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(strobe)
.endc
.end
