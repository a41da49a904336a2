dsm2_cmp input offset, decision time and static current

* staircase and clock
* The staircase spans +-32 mV, six sigma of the 5 mV aim. A sample beyond it finds no flip and voids its run.
.param tclk=200n vstart=-32m vstep=0.2m nstep=320
.param tstair={nstep*tclk} tdrive=50m tlow={tstair+2*tclk} thigh={tlow+2u} tend={thigh+2u}

xdut inp inn clk dout doutb vdd 0 dsm2_cmp
vsup vdd 0 {vdd}
* two DAC switch-driver gates and their wiring on each output
cout dout 0 50f
coutb doutb 0 50f

* Each level starts as the clock falls, so it is held through the precharge and the next decision.
* After the staircase come one decision at -50 mV and one at +50 mV, then the clock stops low and then high.
bdiff diff 0 v={time < tstair ? vstart + vstep*floor(time/tclk) : (time < tstair + tclk + 50n ? -tdrive : tdrive)}
vcm cm 0 0.6
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

vclk clk held pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk} {nstep + 2})
vhold held 0 pwl(0 0 {thigh} 0 {thigh + 1n} {vdd})

* At the default reltol the flip moved by one step against a run at reltol=1e-5, and at 3e-4 it did not.
.tran 20n {tend}
.options reltol=3e-4

* offset, the middle of the step at which DOUT first goes high
.meas tran vflip find v(diff) when v(dout)={vdd/2} rise=1 from=150n
.meas tran offset_mv param={(vflip - vstep/2)*1000}

* decision time, clock edge to DOUT at half supply
.meas tran fall_ns trig v(clk) val={vdd/2} td={tstair} rise=1 targ v(dout) val={vdd/2} td={tstair} fall=1
.meas tran rise_ns trig v(clk) val={vdd/2} td={tstair + tclk} rise=1 targ v(dout) val={vdd/2} td={tstair + tclk} rise=1
.meas tran t_decide_ns param={max(fall_ns, rise_ns)*1e9}

* static current, clock held low and then high
.meas tran i_low avg i(vsup) from={thigh - 1u} to={thigh}
.meas tran i_high avg i(vsup) from={tend - 1u} to={tend}
.meas tran i_static_ua param={-min(i_low, i_high)*1e6}

.end
