dsm2_cmp input offset, decision time and static current

* search and clock
* The search reaches +-32 mV, six sigma of the 5 mV aim. Ten decisions halve the step from 16 mV, so the flip is
* known to one code of 62.5 uV.
.param tclk=200n reach=32m nsearch=10 tdrive=50m
.param tsearch={2*nsearch*tclk} tlow={tsearch+4*tclk} thigh={tlow+2u} tend={thigh+2u}

xdut inp inn clk dout doutb vdd 0 dsm2_cmp
vsup vdd 0 {vdd}
* two DAC switch-driver gates and their wiring on each output
cout dout 0 50f
coutb doutb 0 50f

vclk clk held pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk} {2*nsearch + 4})
vhold held 0 pwl(0 0 {thigh} 0 {thigh + 1n} {vdd})

* successive approximation
* Search decision k is made in period 2k+1 and held by a switch with hysteresis. From the next falling edge on,
* the level moves down by 16 mV/2^k after a high decision and up after a low one. A level held on a switched
* capacitor instead missed its target by 44 uV in a trial run.
* A subcircuit parameter can arrive a few parts in 1e16 off its integer, so the period is matched within a half.
.subckt sar_step in out clk dout k=0
bset set 0 v={(abs(floor(time/tclk - 0.25) - 2*k - 1) < 0.5 ? v(clk)/vdd : 0)*(v(dout) - vdd/2)}
vone one 0 1
sbit one bit set 0 latch
rbit bit 0 1meg
bout out 0 v={v(in) + (time > (2*k + 2)*tclk ? (v(bit) > 0.5 ? -reach : reach)/pow(2, k + 1) : 0)}
.ends sar_step
.model latch sw(vt=0 vh=0.3 ron=1 roff=1e12)

xstep0 0 level1 clk dout sar_step k=0
xstep1 level1 level2 clk dout sar_step k=1
xstep2 level2 level3 clk dout sar_step k=2
xstep3 level3 level4 clk dout sar_step k=3
xstep4 level4 level5 clk dout sar_step k=4
xstep5 level5 level6 clk dout sar_step k=5
xstep6 level6 level7 clk dout sar_step k=6
xstep7 level7 level8 clk dout sar_step k=7
xstep8 level8 level9 clk dout sar_step k=8
xstep9 level9 level clk dout sar_step k=9

* input
* The flip lies 0.45 mV to 0.6 mV higher after a high decision than after a low one, so every search decision
* follows a low decision at -50 mV and the offset is the flip after a low decision.
* After the search come decisions at -32 mV and +32 mV, which check the reach, then one at -50 mV and one at
* +50 mV for the decision times, then the clock stops low and then high. Each level starts as the clock falls.
bdiff diff 0 v={time < tsearch ? (floor(time/tclk) - 2*floor(time/tclk/2) > 0.5 ? v(level) : -tdrive) :
+ time < tsearch + tclk ? -reach : time < tsearch + 2*tclk ? reach : time < tsearch + 3*tclk ? -tdrive : tdrive}
vcm cm 0 0.6
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* Against runs at reltol=1e-5, eleven samples on the schematic at tt, 27 C moved by up to 0.375 mV at the default
* reltol and by up to two codes at 3e-4. With wire resistance a run at 1e-4 took 1.7 times as long as at 3e-4.
.tran 20n {tend}
.options reltol=3e-4

* offset, read as DOUT rises at +32 mV
* A sample whose flip lies beyond the reach gives no such edge, so its run prints no offset and fails.
.meas tran vflip find v(level) when v(dout)={vdd/2} rise=1 td={tsearch + tclk} to={tsearch + 2*tclk}
.meas tran offset_mv param={vflip*1000}

* decision time, clock edge to DOUT at half supply
.meas tran fall_ns trig v(clk) val={vdd/2} td={tsearch + 2*tclk} rise=1 targ v(dout) val={vdd/2} td={tsearch + 2*tclk} fall=1
.meas tran rise_ns trig v(clk) val={vdd/2} td={tsearch + 3*tclk} rise=1 targ v(dout) val={vdd/2} td={tsearch + 3*tclk} rise=1
.meas tran t_decide_ns param={max(fall_ns, rise_ns)*1e9}

* static current, clock held low and then high
.meas tran i_low avg i(vsup) from={thigh - 1u} to={thigh}
.meas tran i_high avg i(vsup) from={tend - 1u} to={tend}
.meas tran i_static_ua param={-min(i_low, i_high)*1e6}

.end
