OTAs
====

Both integrators of dsm2 use the same fully differential two-stage OTA. The first stage
is a telescopic stage with a PMOS input pair (M1) under a PMOS tail (M0), PMOS cascodes
(M2), NMOS load cascodes (M3) and NMOS loads (M4). A PMOS source (M7) feeds each
first-stage output, so M3 carries more current than M1. The second stage is an NMOS
common source (M5) with a PMOS source (M6). Each Cc runs from an output to the source of
M3 on its side (modified cascode compensation), so M3 passes the compensation current as
a current buffer. ``dsm2_ota1`` serves the first integrator and ``dsm2_ota2`` the second.

``make ota`` sizes both (``python -m douse ota specs/dsm2.toml --tables build/gmid --out
build/ota``, about 40 s). It writes ``build/ota/ota.md`` with the sizes and every point,
the loop gains in ``build/ota/bode.png`` and the input common-mode window in
``build/ota/vcmi.png``. The sizing record is the generated ``[sizing]`` block at the end of
``specs/dsm2.toml``, which ``make sizing`` copies from ``build/ota/sizing.toml`` after a
deliberate change. The netlist writer and the behavioural model's swing check read it.
Every figure below comes from that run.

.. list-table:: Ports of the amplifier core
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
     - gates of M4, driven by the first-stage common-mode loop
   * - CMFB2
     - gates of M6, driven by the output common-mode loop
   * - VBP0, VBP2, VBN3, VBP7
     - gates of M0, M2, M3 and M7, from the bias cell
   * - VDD, VSS
     - 1.2 V (1.14 V to 1.26 V), 0 V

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
capacitors).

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
     - 103.2
     - 107.0
     - 92.3
     - 23.14
     - 16.06
   * - ss, 125 C
     - 65.2
     - 103.5
     - 107.5
     - 91.4
     - 17.95
     - 13.01
   * - fs, -40 C
     - 70.2
     - 101.9
     - 105.3
     - 92.0
     - 27.34
     - 17.93

Over the 15 points the least margin is 101.9 deg integrating and 105.3 deg holding, with
one unity crossing each and at least 11.0 dB of gain margin while holding, and the
closed-loop pole at 125 C is 0.66 MHz to 0.68 MHz against the 0.63 MHz the allocation
asked for. The margin exceeds 90 deg because the zero at gm3/Cc (3.3 MHz at tt, 27 C)
lies close above the unity-gain frequency (1.05 MHz at beta = 0.77), and the loop gain
above it levels off near beta gm1/gm3, below one. The pair then peaks the loop gain at
-4.2 dB to -5.1 dB between 24 MHz and 38 MHz while holding at the nine tt, ss and fs
points (-4.3 dB near 32 MHz at tt, 27 C, ``build/ota/bode.png``), so about 4 dB more
peaking from extraction would make a second unity crossing, and the benches must look
for one. The common-mode sign test of finding R1 on the same model gives a DC loop
transmission of -26.5 for the output loop on M6 and -2110 for the first-stage loop on
M4, both restoring, and +92500 for the output sense on M4, which latches.

The model's closed loop from the OTA's input to the summing node has 3.9 MHz to 4.3 MHz
of noise bandwidth at 125 C, against the 1.92 MHz the noise allocation booked, because the
loop gain stays flat near beta gm1/gm3 from the zero up to the pair instead of up to four
times the unity-gain frequency. That would add about 1e-10 V2 of sampled noise and take
the predicted SNDR at 125 C from 81.8 dB to about 80.5 dB, still over the sndr row's
80 dB but under the allocation's 81.5 dB target. It stands as a listed miss
(``douse:ota:noise-bandwidth``) until the allocation takes the model's bandwidth or the
sizing lowers the pair.

With Cc divided by four the model still gives 90.2 deg integrating and 97.5 deg holding at
the worst points, because the
margin depends on gm1/gm3 much more than on Cc. The planted fault of Cc/4 is therefore
expected to pass int1_phase_margin when the integrator carries it. The design is not
weakened to make it fail, and the fault will stand as a listed miss if the bench agrees.

The review of the sizing (``doc/design_review.rst``, E1 to E4) built the same OTA in
ngspice and found the model's margins too kind while holding. Its open-loop gain peaks
2 dB higher than the model's (``tests/test_ota_spice.py`` holds the two within 1 dB and
misses, ``douse:ota:model-peak``), the hold-phase gain margin there is 1.3 dB to 5.4 dB
rather than 11 dB, and with Cc/4 it gives 74.3 deg to 86.9 deg. The damping of that peak
is left to the integrator and its ota_loop bench (``douse:ota:hold-peaking``).

Proof against ngspice
---------------------

``tests/test_ota_spice.py`` runs the generated ``dsm2_ota1`` at tt, 27 C, 1.2 V with the
sizing's bias voltages on its bias ports and VCMI on both inputs. Its common-mode gates are
held by bench-only continuous-time loops of the same connection and sign as the feedback
cells will have (gain 100, output loop on M6, first-stage loop on M4 against the gate of a
bench-only M5 replica), because the switched-capacitor cells do not exist yet. The loops
settle within 0.04 mV of their targets. Every figure agrees with the sizing record within
the 15 % the proof allows (``pytest -s tests/test_ota_spice.py`` prints them):

.. list-table:: dsm2_ota1 at tt, 27 C
   :header-rows: 1

   * - Figure
     - Sizing record
     - ngspice
     - Ratio
   * - gm of M1, M3, M5 (uS)
     - 19.24, 43.39, 62.18
     - 19.22, 42.06, 63.27
     - 0.999, 0.970, 1.018
   * - currents of M0, M1 and M2 (uA)
     - 1.878, 0.939, 0.939
     - 1.878, 0.939, 0.939
     - 1.000
   * - currents of M3 and M4, M5 and M6, M7 (uA)
     - 1.741, 3.030, 0.802
     - 1.684, 3.091, 0.745
     - 0.968, 1.020, 0.929
   * - unity-gain frequency with 2.56 pF (MHz)
     - 1.399
     - 1.414
     - 1.011
   * - DC gain (dB, not judged)
     - 69.0
     - 69.3
     - 

M7's current is 7 % low. Its gate voltage comes from the stack read as one device at four
times the current, a reading that is 7.5 mV off a direct ngspice run for the M4 stack
(tests/test_ota_sizing.py), and M3 and M4 carry what M1 and M7 give them.

The same bench, with the common-mode gates held at the voltages the loops settled at,
also runs ``.pz`` on ``dsm2_ota1`` and on its plain twin ``dsm2_ota1_plain``. ngspice gives
up on both ("pole-zero iteration limit reached") with about 326 unknowns, most of them the
body nodes of the kit's devices and the inner nodes of the M4 stacks. Those three cases
stay in the tests as a listed miss (``douse:proof:ota-pz``). In their place the pair is
taken from a rational fit (AAA) of the differential AC response of the same netlists, from
1 Hz to 1 GHz, and two fits on interleaved halves of the sweep must agree within 2 %.

.. list-table:: Non-dominant pole pair at tt, 27 C with 2.56 pF
   :header-rows: 1

   * - Compensation
     - Model (MHz)
     - Fit of ngspice's AC response (MHz)
     - Ratio
   * - modified cascode
     - 23.14
     - 26.19 (damping 0.16)
     - 1.13
   * - plain cascode
     - 16.06
     - 15.79 (damping 0.42)
     - 0.98

The modified cascode's pair lies 1.66 times higher than the plain one's, against 1.44
times in the model.
