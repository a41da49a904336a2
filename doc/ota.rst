OTAs
====

Both integrators of dsm2 use the same fully differential two-stage OTA. The first stage
is a telescopic stage with a PMOS input pair (M1) under a PMOS tail (M0), PMOS cascodes
(M2), NMOS load cascodes (M3) and NMOS loads (M4). A PMOS source (M7) feeds each
first-stage output, so M3 carries more current than M1. The second stage is an NMOS
common source (M5) with a PMOS source (M6). Each Cc runs from an output to the source of
M3 on its side (modified cascode compensation), so M3 passes the compensation current as
a current buffer. Two switched-capacitor loops set the common modes, one for the
first-stage outputs and one for the outputs. ``dsm2_ota1`` (amplifier core and both
loops) serves the first integrator and ``dsm2_ota2`` the second.

``make ota`` sizes both (``python -m douse ota specs/dsm2.toml --tables build/gmid --out
build/ota``, 98 s on two cores in a ``.ci/run`` at commit 7c0285b). It writes ``build/ota/ota.md`` with the sizes and every point,
the loop gains in ``build/ota/bode.png`` and the input common-mode window in
``build/ota/vcmi.png``. The sizing record is the generated ``[sizing]`` block at the end of
``specs/dsm2.toml``, which ``make sizing`` copies from ``build/ota/sizing.toml`` after a
deliberate change. The netlist writer and the behavioural model's swing check read it.
Every figure below comes from that run.

.. list-table:: Ports of dsm2_ota1, in order
   :header-rows: 1

   * - Port
     - Function
   * - INP, INN
     - inputs at VCMI; INP drives the OUTP side through two inverting stages
   * - OUTP, OUTN
     - outputs at VCM = 0.6 V
   * - O1P, O1N
     - first-stage outputs, sensed by the first-stage common-mode loop
   * - CMFB1
     - gates of M7, driven by the first-stage common-mode loop
   * - CMFB2
     - gates of M6, driven by the output common-mode loop
   * - VCM
     - target of the output loop
   * - VO1
     - target of the first-stage loop, the gate-source voltage of an M5 replica
   * - VBP0, VBP2, VBN3, VBN4
     - gates of M0, M2, M3 and M4, from the bias cell
   * - VBP6, VBP7
     - refresh biases of the output and first-stage loops, the gates of M6 and M7
       replicas at their currents
   * - P1, P1B, P2, P2B
     - clock phases and their complements; phase 2 is the integration phase
   * - VDD, VSS
     - 1.2 V (1.14 V to 1.26 V), 0 V

The netlist ``netlists/dsm2_ota1.spice`` holds the amplifier ``dsm2_ota1_core`` (the
first 12 ports and the supplies), the transmission gate ``dsm2_ota1_tg``, the two loops
``dsm2_ota1_cm1`` and ``dsm2_ota1_cm2`` and the cell. The plain-cascode twin
``dsm2_ota1_plain`` carries the same loops under its own names.

Sizing
------

The currents come from the noise allocation's ``[allocation]`` record: M1 and M2 carry
the input side current, M7 the extra current, M3 and M4 both, and M5 and M6 the second
stage's current. Each group has a gm/ID at tt, 27 C in ``[ota.ota1]`` that sets its
current density, so its width. Where the budget targets a gm (gm1, gm3 and gm5 at 125 C)
the group is widened until the target holds at every corner and temperature of the
tables. The input pair keeps the budget's width, which its flicker share set, rounded up
to an even number of 4 um fingers for its common-centroid row. M4 and M7 are the budget's
drawn stacks (sixteen and four devices in series), scaled in width with their current.
Cc is made of squares of cap_mim_m3_1 of at most 20 um.

.. list-table:: dsm2_ota1 (one side; M0 is shared)
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - In series
     - Current (uA)
   * - M0
     - pfet_01v8_lvt
     - 8/2
     - 2
     - 1
     - 1.878
   * - M1
     - pfet_01v8_lvt, body at VDD
     - 128/1
     - 32
     - 1
     - 0.939
   * - M2
     - pfet_01v8_lvt, body at its source
     - 64/0.5
     - 16
     - 1
     - 0.939
   * - M3
     - nfet_01v8_lvt
     - 20/0.5
     - 5
     - 1
     - 1.741
   * - M4
     - nfet_01v8_lvt
     - 20/4 each
     - 5
     - 16
     - 1.741
   * - M5
     - nfet_01v8_lvt
     - 4/0.5
     - 1
     - 1
     - 3.030
   * - M6
     - pfet_01v8_lvt
     - 8/1
     - 2
     - 1
     - 3.030
   * - M7
     - pfet_01v8_lvt
     - 4/4 each
     - 1
     - 4
     - 0.802

Cc is three squares of 18.62 um, 2.117 pF. The whole OTA draws 9.54 uA, and
``dsm2_ota2`` draws 1.36 uA with the same topology (M1 16/1 um, M5 2/0.5 um, Cc one square
of 9.815 um, 0.199 pF). ``build/ota/ota.md`` lists its sizes.

Headroom and the bias scheme
----------------------------

The bias scheme is the one the bias cell will have to build. The first-stage loop holds
O1P and O1N at the gate-source voltage of an M5 replica, so that M5 carries exactly its
design current. The VCMI replica holds the tail a fixed drop (``pair_drop``, 0.25 V)
above that voltage, so VCMI is the M5 replica's gate-source voltage plus 0.25 V less the
input device's source-gate voltage. The input device and its cascode then share the same
0.25 V at every point, and VCMI follows both the PMOS and the NMOS thresholds. Each
cascode gate puts its source in the middle of the room it has, and a gate that would have
to sit below 0 V is held at 0 V.

The headroom check computes every node at each of the 15 corner and temperature points
from the tables (bodies at their rails unless the record says otherwise, a stack read as
one device of the same width at the stack's length) and refuses a sizing in which any
device keeps less than its saturation voltage plus 50 mV. The refusal names the device,
the point and the shortfall, for example ``M1 at fs, 125 C, 1.2 V: 0.107 V across it
against 0.112 V needed (saturation 0.062 V plus 0.05 V), 5.4 mV short``, which is what an
earlier choice of M2 gave. The same check refuses a VCMI above 0.7 V at ff and fs at
125 C, where the off VCMI switch (second review, case 1) would leak.

Two ends bind. At fs, 125 C the input device is deep in weak inversion and needs only
about 0.1 V of source-gate voltage, so VCMI climbs towards 0.7 V. At sf and ff at 125 C
the fast NMOS lower M5's gate-source voltage, and with it the room for M3 and M4. M5's
width sets that voltage, so the sizing tries every width of M5 from the least that meets
gm5 up and keeps the one that leaves the most room at the worst point. Two more choices
widen the window. M1's body at VDD raises its source-gate voltage at fs, 125 C by about
0.1 V (with the body at its source VCMI would have to sit above 0.69 V there). M4 is drawn
8 um wide per device at the budget's characterisation current, not 4 um, because sixteen
4/4 um devices in series leave the load 0.37 V of saturation voltage at 125 C, which the
NMOS side cannot hold at sf and ff.

.. list-table:: dsm2_ota1 input common mode and headroom (``build/ota/ota.md``)
   :header-rows: 1

   * - Point
     - VCMI (V)
     - Room for VCMI (V)
     - Output range (V)
     - Least margin
   * - ss, -40 C, 1.14 V
     - 0.218
     - 0.139 to 0.351
     - 0.103 to 0.994
     - M1, 39.7 mV
   * - sf, -40 C, 1.2 V
     - 0.072
     - down to 0.333
     - 0.103 to 1.059
     - M2, 39.6 mV
   * - sf, 125 C, 1.2 V
     - 0.297
     - 0.266 to 0.603
     - 0.138 to 1.009
     - M3, 13.8 mV
   * - ff, 125 C, 1.26 V
     - 0.530
     - 0.503 to 0.700
     - 0.137 to 1.052
     - M1, 13.4 mV
   * - fs, 125 C, 1.2 V
     - 0.680
     - 0.655 to 0.700
     - 0.138 to 0.984
     - M1, 12.7 mV

The least margin over the 15 points is 12.7 mV at fs, 125 C, and the narrowest window
for VCMI is 45 mV there, with VCMI 20 mV under the ceiling. Note that the saturation
voltage is the kit model's vdsat, which in weak inversion is only 35 mV to 60 mV. The
output range of each point goes into the sizing record, and the behavioural model's swing
check reads it at ss, 125 C (0.139 V to 0.943 V, 0.686 V differential), where the states
at -6 dBFS fit.

Common-mode feedback
--------------------

Each loop has two sense capacitors from its outputs to its control node and two refresh
capacitors. In phase 1 each refresh capacitor is charged between the loop's target and its
bias, and in phase 2, the integration phase, it is put across a sense capacitor. A settled
loop therefore holds its control node at the bias plus the common-mode error of the nodes
it senses, which is a DC gain of exactly 1. The amplifier's own common-mode gain then
drives the error down to what the bias replicas leave. A high common mode raises the
control node and lowers the current of a PMOS source, so each loop has one inversion and
restores (finding R1). Every capacitor is a square of cap_mim_m3_1, and every switch is
a transmission gate. The switch gates join a refresh capacitor to the target and to the
sensed node, and the control gates join it to the bias and to the control node.

The output loop drives M6. The first-stage loop drives M7, where the plan first had M4.
M4 is the noise budget's stack of sixteen 20/4 um devices a side, about 20 pF of gate
capacitance, and a switched-capacitor loop moves that node only by its refresh packets
while the first-stage outputs sit at a rail after power-up. In a scratch transient at tt,
27 C with 9 fF sense and 11 fF refresh capacitors the M4 gates moved 0.24 V in 40 periods
of the 0.65 V they needed. The M7 gates carry 0.72 pF, and M4 takes a fixed bias (VBN4)
from its replica. The change was reviewed (``doc/design_review.rst``, F1 to F4).

``make ota`` reads the capacitor sides and gate sizes from ``[ota.NAME.feedback]`` and
writes what they give into ``[sizing.NAME.feedback]``:

.. list-table:: Common-mode feedback (one side)
   :header-rows: 1

   * - Loop
     - Sense
     - Refresh
     - Control gates
     - Load in phase 2
     - Load in phase 1
   * - dsm2_ota1, first stage (M7)
     - 4 um, 34.6 fF
     - 12 um, 295.9 fF
     - 721.9 fF
     - 330.5 fF on O1P, O1N
     - 34.6 fF
   * - dsm2_ota1, output (M6)
     - 7 um, 102.6 fF
     - 10 um, 206.6 fF
     - 55.0 fF
     - 309.2 fF on OUTP, OUTN
     - 102.6 fF
   * - dsm2_ota2, first stage (M7)
     - 4 um, 34.6 fF
     - 8 um, 133.3 fF
     - 147.2 fF
     - 167.9 fF on O1P, O1N
     - 34.6 fF
   * - dsm2_ota2, output (M6)
     - 7 um, 102.6 fF
     - 10 um, 206.6 fF
     - 12.9 fF
     - 309.2 fF on OUTP, OUTN
     - 102.6 fF

.. list-table:: Gates (W/L in um)
   :header-rows: 1

   * - Cell
     - Switch gates, nfet_01v8_lvt and pfet_01v8_lvt
     - Control gates, nfet_01v8_lvt and pfet_01v8_lvt
   * - dsm2_ota1
     - 1/0.35 and 2/0.35
     - 1/0.35 and 2/0.35
   * - dsm2_ota2
     - 1/0.35 and 2/0.35
     - 0.42/0.35 and 0.42/1

The refresh capacitors are large against the sense capacitors so that they slew the
control nodes quickly at power-up. With 8 um sense and 6 um refresh capacitors on the
first stage of ``dsm2_ota1`` the outputs were still 52 mV off VCM after 20 periods at
fs, 125 C, and with 4 um and 12 um the worst is 16.7 mV (ota_startup below).

The control gates of ``dsm2_ota2`` are its own because of where its M6 gates sit. At fs
and ff at 125 C M6 is in weak inversion and VBP6 lies near 1.0 V, only 0.2 V to 0.25 V
under VDD, so an off control gate has both its sides near 1.0 V and its PMOS gate only
0.2 V above them. In a scratch ngspice operating point at fs, 125 C (gate at 1.2 V, one
side at VBP6 and the other 12 mV under it) a 2/0.35 um PMOS conducts 0.42 uS, against the
17.7 nS of two 34.6 fF refresh capacitors at 256 kHz, which the output loop first had. The
loop then loses its DC gain of 1, and the replicas' error set the output common mode
465 mV under VCM at fs, 125 C (``signoff sim signoff/dsm2.toml ota2_startup --schematic``
at commit 809c410). A 0.42/1 um PMOS conducts 3.7 nS at the same point, 3.5 % of the
106 nS of two 10 um refresh capacitors. What the control gates leave is their channel
charge. Each period moves a net charge of that order onto the control node, and the sensed
nodes take it as an offset of about that charge over twice the refresh capacitance, plus a
step at each phase-1 start of about that charge over twice the sense capacitance. The
control gates are therefore as narrow as the kit allows, the output loop has the
capacitors of the output loop of ``dsm2_ota1``, and the first-stage loop has 4 um and 8 um.
At sf, -40 C the first-stage control node sits at 0.33 V, where only the NMOS conducts.
With control gates of 1/0.35 um and 1/1 um a scratch ota_startup transient there ended
29 mV under VCM at the end of phase 1, against 13 mV with the gates above. The tables hold
the 0.42 um finger for these gates (``doc/gmid.rst``).

The sizing refuses a loop whose refresh capacitor cannot settle to 0.1 % within a phase
(1913 ns, half a period less 40 ns of non-overlap) through a switch gate and a control
gate in series, at any of the 15 points. Each gate is read from the tables at the level it
passes at that point, the switch gate at the target of the sensed node and the control
gate at the refresh bias of the control node.

.. list-table:: Slowest refresh of each loop (``[sizing.NAME.feedback]``)
   :header-rows: 1

   * - Loop
     - Point
     - Both gates
     - 0.1 % settling
   * - dsm2_ota1, first stage
     - ss, -40 C, 1.14 V
     - 383.8 kOhm
     - 785 ns
   * - dsm2_ota1, output
     - ss, -40 C, 1.14 V
     - 371.7 kOhm
     - 530 ns
   * - dsm2_ota2, first stage
     - ss, -40 C, 1.14 V
     - 641.1 kOhm
     - 590 ns
   * - dsm2_ota2, output
     - ss, 27 C, 1.14 V
     - 540.7 kOhm
     - 772 ns

The pole-zero model below carries both loads in their phases: the phase-2 loads while
integrating and the sense capacitors alone while holding. With its loads the model gives
``dsm2_ota2`` 81.9 deg to 83.4 deg of margin while integrating and 100.7 deg to 102.4 deg
while holding, and 0.80 MHz to 0.82 MHz of noise bandwidth at 125 C, under the 0.98 MHz
that the allocation booked for it.

Pole-zero model
---------------

``douse.ota.polezero`` derives the exact transfer function of the differential half
circuit with sympy, in both forms: Cc to the source of M3 (modified cascode) and Cc to
the source of M2 (plain cascode, the thesis's cascode compensation). The nodes are the
drain of M1 (x), the first-stage output (o1), the source of M3 (y) and the output. The
transconductances, output conductances and intrinsic capacitances come from the tables at
each point's bias. The tables hold only the intrinsic charges, so the overlap and junction
capacitances of the drawn devices come from one ngspice operating point of all devices at
tt, 27 C and are used at every point (``douse.ota.extrinsic``). The loop gain in each
phase is beta A(s) with the budget's feedback factor and load: 0.770 and 2.56 pF while
integrating, 0.955 and 1.13 pF while holding (the second integrator's sampling
capacitors), each with the common-mode feedback's load of that phase added at the
outputs and the first-stage outputs.

The model gives the zero at -(gm3 + gmb3)/Cc, and with the parasitics gone it reduces to
the closed-loop pole beta wu / (1 + beta gm1/gm3) of finding R5, which
``tests/test_ota_polezero.py`` holds to 1e-8. Its non-dominant pair has a natural
frequency near sqrt(gm3 gm5 / (Co1 CL)) in the modified form and sqrt(gm2 gm5 / (Co1 CL))
in the plain one, so the pair is higher where gm3 exceeds gm2, and M7 makes it so.

.. list-table:: dsm2_ota1 predicted by the model (``build/ota/ota.md``)
   :header-rows: 1

   * - Point
     - DC gain (dB)
     - Margin integrating (deg)
     - Margin holding (deg)
     - Integrating with Cc/4 (deg)
     - Pair, modified (MHz)
     - Pair, plain (MHz)
   * - tt, 27 C
     - 69.0
     - 98.4
     - 106.6
     - 54.3
     - 8.33
     - 5.48
   * - ss, 125 C
     - 65.2
     - 98.5
     - 107.1
     - 53.8
     - 6.65
     - 4.54
   * - fs, -40 C
     - 70.2
     - 97.5
     - 104.9
     - 55.9
     - 9.77
     - 6.09

Over the 15 points the least margin is 97.5 deg integrating and 104.9 deg holding, with
one unity crossing each and at least 11.8 dB of gain margin while holding, and the
closed-loop pole at 125 C is 0.69 MHz to 0.72 MHz against the 0.63 MHz the allocation
asked for. The margin exceeds 90 deg because the zero at gm3/Cc (3.8 MHz at tt, 27 C)
lies close above the unity-gain frequency (1.05 MHz at beta = 0.77), and the loop gain
above it levels off near beta gm1/gm3, below one. The feedback's 331 fF on each
first-stage output while integrating lowers the pair from the core's 23.1 MHz to 8.3 MHz
at tt, 27 C. While holding, the pair peaks the loop gain at -4.1 dB near 24 MHz at tt,
27 C (``build/ota/bode.png``), so about 4 dB more peaking from extraction would make a
second unity crossing, and the benches must look for one. The common-mode sign test of
finding R1 on the same model gives a DC loop transmission of -26.5 for the output loop on
M6 and -586 for the first-stage loop on M7, both restoring (-2110 on M4 would restore
too), and +92500 for the output sense on M4, which latches.

The model's closed loop from the OTA's input to the summing node has 2.01 MHz to 2.04 MHz
of noise bandwidth at 125 C, against the 1.92 MHz the noise allocation booked, because the
loop gain stays flat near beta gm1/gm3 from the zero up to the pair. Without the
feedback's load on the first-stage outputs it was 3.9 MHz to 4.3 MHz. The sampled OTA
noise is then 4.5 % to 6.4 % above its booking, which stands as a listed miss
(``douse:ota:noise-bandwidth``) until the allocation takes the model's bandwidth.

With Cc divided by four the model gives 53.1 deg integrating at the worst point, under the
55 deg of int1_phase_margin, because the feedback's integration-phase load on the
first-stage outputs lowers the pair. Without that load it gave 90.2 deg. The load was
chosen for the common-mode start-up, not for the fault, and the fault itself waits for
the first integrator (``douse:fault:cc-quarter``).

The review of the sizing (``doc/design_review.rst``, E1 to E4) built the same OTA in
ngspice and found the model's margins too kind while holding. Its open-loop gain peaks
2 dB higher than the model's (``tests/test_ota_spice.py`` holds the two within 1 dB and
misses, ``douse:ota:model-peak``), the hold-phase gain margin there is 1.3 dB to 5.4 dB
rather than 11 dB, and with Cc/4 it gives 74.3 deg to 86.9 deg. The damping of that peak
is left to the integrator and its ota_loop bench (``douse:ota:hold-peaking``).

Proof against ngspice
---------------------

``tests/test_ota_spice.py`` runs the generated amplifier core ``dsm2_ota1_core`` at tt,
27 C, 1.2 V with the sizing's bias voltages on its bias ports (M4's gate among them) and
VCMI on both inputs, and the allocation's 2.56 pF on each output. Its control gates are
held by bench-only continuous-time loops of the cell's connections and signs (gain 100,
output loop on M6, first-stage loop on M7 against the gate of a bench-only M5 replica).
The core runs without the feedback cells because the proof compares the record's
predictions for the amplifier alone. Every figure agrees with the sizing record within the
15 % the proof allows (``pytest -s tests/test_ota_spice.py`` prints them):

.. list-table:: dsm2_ota1_core at tt, 27 C
   :header-rows: 1

   * - Figure
     - Sizing record
     - ngspice
     - Ratio
   * - gm of M1, M3, M5 (uS)
     - 19.24, 43.39, 62.18
     - 19.22, 40.79, 63.38
     - 0.999, 0.940, 1.019
   * - currents of M0, M1 and M2 (uA)
     - 1.878, 0.939, 0.939
     - 1.878, 0.939, 0.939
     - 1.000
   * - currents of M3 and M4, M5 and M6, M7 (uA)
     - 1.741, 3.030, 0.802
     - 1.630, 3.097, 0.691
     - 0.937, 1.022, 0.862
   * - unity-gain frequency with 2.56 pF (MHz)
     - 1.399
     - 1.421
     - 1.015
   * - DC gain (dB, not judged)
     - 69.0
     - 69.3
     - 

M4's gate now sits at the record's VBN4, read from the stack as one device at sixteen
times the length, a reading that is 7.5 mV off a direct ngspice run of the stack
(tests/test_ota_sizing.py), so M4 carries 6 % less than the record and the loop on M7
takes M7's current down by 14 % to match.

The same bench, with the common-mode gates held at the voltages the loops settled at,
also runs ``.pz`` on both cores. ngspice gives up on both ("pole-zero iteration limit
reached"). Those three cases stay in the tests as a listed miss (``douse:proof:ota-pz``).
In their place the pair is taken from a rational fit (AAA) of the differential AC response
of the same netlists, from 1 Hz to 1 GHz, and two fits on interleaved halves of the sweep
must agree within 2 %. The first fit's tolerance is 1e-5 of the magnitude. At 3e-5 it
split the real pole near 28 MHz into two poles off the axis with no conjugate partners
once M4 took a fixed gate, and the fit failed.

.. list-table:: Non-dominant pole pair of the cores at tt, 27 C with 2.56 pF
   :header-rows: 1

   * - Compensation
     - Model (MHz)
     - Fit of ngspice's AC response (MHz)
     - Ratio
   * - modified cascode
     - 23.23
     - 25.92
     - 1.12
   * - plain cascode
     - 16.12
     - 15.88
     - 0.99

The modified cascode's pair lies 1.63 times higher than the plain one's, against 1.44
times in the model. The fit is of the netlists written one instance per finger. The
table of gm and currents above was made from the netlists written one instance per
device and was not run again after that change.

Benches
-------

Four benches run the cell ``dsm2_ota1`` with its feedback at each of the 15 corner and
temperature points, called by signoff as the project's own commands
(``.venv/bin/python -m douse.benches BENCH``). The runner finds the point's row in the
sizing record and writes its deck from ``benches/BENCH.sp`` with the point's values in
front. Until the bias cell exists, the current-setting gates (VBP0, VBN4, VBP6, VBP7 and
VO1) come from bench-only diode-connected replicas of M0, M4, M6, M7 and M5 fed by ideal
sources at the record's currents, and VBP2, VBN3 and VCMI come from the record's row.

The control nodes have no DC path, so ota_ac, ota_noise and pz_compare set their operating
point with bench-only continuous-time copies of both loops, with the clocks held in phase
2. Each copy drives its control port from the loop's bias plus the sensed common-mode
error, a gain of 1, because that is the relation a settled switched-capacitor loop holds.
A larger gain would hide the error the replicas leave, and through the sense capacitors it
closes a common-mode loop of its own above unity (review F1). ota_startup runs the real
loops from power-up. At tt, 27 C the start-up transient ends, after 60 periods, within
1.7 mV of the continuous-time copies on O1P, O1N, OUTP and OUTN
(``tests/test_benches_ota.py``, test_start_up_lands_on_the_continuous_time_operating_point).

.. list-table:: The benches
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - ota_ac
     - the open OTA with the integration-phase load, AC from 0.1 Hz to 1 GHz
     - dc_gain_db, ugf_mhz, pm_deg (least over every unity crossing), o1_cm_mv, out_cm_mv
   * - ota_noise
     - .noise in the integration phase (Cs1 and Ci1 around the OTA), referred to the OTA's
       own input by a noise-free source in series with it
     - vn_uv (10 Hz to 1 kHz), white_nv_rthz (least density from 10 kHz to 1 MHz),
       flicker_corner_hz (density squared twice the floor)
   * - pz_compare
     - .pz of dsm2_ota1 and of dsm2_ota1_plain, control gates held where ota_ac's
       loops settle
     - pair_mhz, plain_pair_mhz, pair_ratio, modified_higher
   * - ota_startup
     - 1 us supply ramp from all nodes at 0 V, 20 clock periods at 256 kHz
     - out_cm_error_mv and o1_cm_error_mv at the ends of both phases of the 20th period,
       the largest over that period (out_cm_peak_mv, o1_cm_peak_mv, not judged) and
       settle_periods

Rows ota1_dc_gain (locked) and the project's own ota1_pz_higher, ota1_startup_out and
ota1_startup_o1 hold these figures, with the stretch row ota1_noise_stretch. The layout of
``dsm2_ota1`` does not exist yet, so every row is held on the schematic and stays in
``signoff/pending``.

.. list-table:: dsm2_ota1 on the schematic (``signoff run signoff/dsm2.toml --only spec -v``)
   :header-rows: 1

   * - Point
     - DC gain (dB)
     - Unity gain (MHz)
     - Phase margin (deg)
     - Noise (uVrms)
     - Output CM after 20 periods (mV)
     - O1 CM after 20 periods (mV)
     - Settled after (periods)
   * - tt, 27 C
     - 69.4
     - 1.39
     - 99.7
     - 3.61
     - 5.0
     - 1.5
     - 7.0
   * - ss, -40 C, 1.14 V
     - 70.6
     - 1.22
     - 101
     - 3.62
     - 8.9
     - 8.0
     - 6.0
   * - ss, 125 C, 1.14 V
     - 65.5
     - 1.05
     - 101
     - 4.07
     - 4.2
     - 0.7
     - 7.0
   * - ff, 125 C, 1.26 V
     - 64.8
     - 1.44
     - 102
     - 3.96
     - 16.7
     - 11.2
     - 10.0
   * - fs, 125 C
     - 64.5
     - 1.23
     - 103
     - 3.98
     - 15.2
     - 11.8
     - 9.0

Over the 15 points the DC gain lies from 64.5 dB (fs, 125 C) to 70.6 dB, against the
60 dB of ota1_dc_gain, the phase margin of the open OTA from 98.0 deg to 102.7 deg, and
the noise from 3.53 uVrms to 4.07 uVrms, against the 10 uVrms of the stretch row. Both
common modes settle within 20 mV in at most 10.0 periods (ff, 125 C). These figures
come from the netlists written one instance per finger (``signoff run
signoff/dsm2.toml``, at the commit that made that change); written as one instance per
device the worst DC gain was 64.8 dB and the longest settling 9.5 periods. The first-stage
outputs spike by up to 30 mV for about 100 ns after a switch edge, where the refresh
capacitors share their charge, which ota_startup prints and does not judge. After a
signoff run, ``python -m douse.benches.plots`` draws every point's start-up in
``build/ota/startup.png`` and every point's noise density in ``build/ota/noise.png``.

ota_startup runs ``dsm2_ota2`` as well, as the signoff bench ota2_startup (``python -m
douse.benches ota_startup --ota ota2``), with the bias of the second OTA's sizing rows and
0.575 pF on each output. The project's own row ota2_startup_out holds its output common
mode within 20 mV of VCM at the ends of both phases of the 20th period. The other benches
load the first integrator's capacitors, so the runner refuses them on ``dsm2_ota2``.

.. list-table:: dsm2_ota2 start-up on the schematic (``signoff sim signoff/dsm2.toml ota2_startup --schematic``)
   :header-rows: 1

   * - Point
     - Output CM after 20 periods (mV)
     - O1 CM after 20 periods (mV)
     - Settled after (periods)
   * - tt, 27 C
     - 5.0
     - 2.5
     - 5.5
   * - sf, -40 C
     - 13.1
     - 7.4
     - 5.0
   * - ff, 125 C, 1.26 V
     - 16.5
     - 12.8
     - 5.5
   * - fs, 125 C
     - 17.3
     - 16.7
     - 6.0

Over the 15 points the output common mode lies within 17.3 mV of VCM and the first-stage
common mode within 16.7 mV of VO1 (both at fs, 125 C), and both settle within 20 mV in at
most 6.0 periods. In a scratch run of ota_ac's deck on ``dsm2_ota2``, whose gain-1 copies
of both loops have no switches, the replicas alone leave the outputs 16.1 mV under VCM at
fs, 125 C and 15.0 mV at ff, 125 C, so most of what remains there is the replicas' error
(``douse:ota:cm-mismatch``).

pz_compare fails at every point, because ngspice's ``.pz`` gives up on the cell as it
gives up on the cores, or, on the netlists written one instance per finger, searches
for minutes, so a ``.pz`` run past 60 s is taken as failed (``douse:proof:pz-compare``). The bench fails the run rather than
print a pair. The fit of the cores' AC response above stands in at tt, 27 C.

The noise bench was compared at tt, 27 C with two other figures (``pytest -s
tests/test_ota_noise.py``). The hand sum of ``douse.ota.noise`` adds the white and
flicker densities of M1, M4 and M7 from the tables, referred to the input through gm1
and taken over both halves, and gives 3.63 uVrms against the bench's 3.61 uVrms. Its
parts differ more than its total: it puts 2.4e-12 V2 of white noise on M4 where ngspice
gives 1.2e-12 V2, because the stack read as one long device has twice the white noise of
the sixteen devices. The budget booked 4.02 uVrms at the OTA input at 125 C (its white
density over the band plus its flicker share, which the record keeps referred to the
integrator's input), and the bench gives 4.01 uVrms at tt, 125 C and 4.07 uVrms at ss,
125 C. At tt, 27 C the white floor is 48.1 nV/sqrt(Hz) and the flicker corner 1.1 kHz,
which the sndr bench will take as its noise sources.
