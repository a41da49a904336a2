Comparator
==========

The 1-bit quantizer of dsm2 is ``dsm2_cmp``, a StrongARM latch with an NMOS input pair.
It is strobed on the rising edge of CLK at the start of phase 1 and compares the second
integrator's held differential output around 0.6 V. While CLK is low the four precharge
PMOS pull both latch outputs (outn, outp) and both input drains (x1, x2) to VDD and the
tail is off. When CLK rises the tail turns on, the input pair discharges x1 and x2 at
rates set by INP and INN, and the cross-coupled pair regenerates. A NAND set-reset latch
holds the decision through the next precharge, and two inverters drive DOUT and DOUTB.
DOUT is high when INP is above INN.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP, INN
     - input
     - differential input, common mode 0.6 V
   * - CLK
     - input
     - strobe, decision on the rising edge
   * - DOUT, DOUTB
     - output
     - decision and its complement, held until the next strobe
   * - VDD, VSS
     - supply
     - 1.2 V (1.14 V to 1.26 V), 0 V

Sizing
------

The sizes live in the ``[comparator]`` record of ``specs/dsm2.toml``, and the netlist
writer (``douse.circuits.comparator``) builds the schematic from it. Every PMOS sits off
with its gate at its source in one clock phase or logic state, so every PMOS is 1 um
long to keep leakage at 125 C small. The NMOS are 0.5 um long, the input pair 1 um.

The input pair is sized from the threshold mismatch of single nfet_01v8_lvt devices,
fitted by ``python3 -m douse.circuits.mismatch`` (200 devices at each of six sizes on the
kit's tt mismatch section, seed 11). The fit gives 5.29 mV um for one device, against the
kit's own parameter of 5.46 mV um, so a pair of W L = 4 um2 a side has 3.7 mV of offset.
Over 20 seeds the rest of the comparator added a spread of 1.1 mV, which predicts 3.9 mV
in all.

The lower NMOS of each NAND stack takes outn or outp, so that both latch outputs see the
same gate load whatever the held state. With outn and outp on the upper devices the held
state loaded them unequally and the schematic showed 5.3 mV of systematic offset.

Layout
------

The layout is placed by ``douse.layout.comparator`` and wired by our channel router,
``douse.layout.route``, in its symmetric mode. The input pair is one row with shared
diffusion in the order A A B B B B A A, sources at both ends, and a dummy at each end
whose gate and outer diffusion are tied to the tail, all inside a p+ guard ring on VSS.
The same function draws a PMOS pair in an n-well with an n+ ring. The other devices sit
in one NMOS row and two PMOS rows, placed as mirror pairs about the centre line. Each
pair of nets that must match (x1 and x2, outn and outp, q and qb, INP and INN) is twisted
across two met1 tracks at the centre, so both nets see the same neighbours. met3 is kept
free. ``build/gds/dsm2_cmp.placement.json`` records the matched row, its dummies and its
ring.

Results
-------

The figures below come from the extracted netlist with wiring capacitance and resistance
(``parasitics = "rc"``, 784 resistors from Magic). The offset sigmas and the area are from
``signoff run signoff/dsm2.toml --only drawn,spec -v`` on two cores. The offset means are
from ``make montecarlo SAMPLES=40``, which ran the same 40 samples and gave the same sigmas.
The other figures are from ``signoff sim signoff/dsm2.toml cmp_offset --samples 0 --corner
tt,ss,ff,sf,fs --at temp=-40,27,125``, where each corner has its own supply (ss 1.14 V,
ff 1.26 V, the others 1.2 V).

.. list-table:: Offset over 40 mismatch samples at tt
   :header-rows: 1

   * - Temperature
     - Mean
     - Sigma
   * - -40 C
     - -0.38 mV
     - 3.59 mV
   * - 27 C
     - -0.49 mV
     - 3.66 mV
   * - 125 C
     - -0.73 mV
     - 3.83 mV

.. list-table:: Decision time in ns, clock edge to DOUT at half supply, slower edge, 50 mV input
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 12.9
     - 11.1
     - 10.1
   * - ss
     - 20.2
     - 15.7
     - 13.4
   * - ff
     - 9.1
     - 8.3
     - 8.0
   * - sf
     - 13.1
     - 11.5
     - 10.5
   * - fs
     - 16.3
     - 12.4
     - 10.8

The static current with the clock stopped is 0.09 uA at ff and 0.23 uA at fs at 125 C,
and under 0.02 uA at every other point. The nominal offset lies between -0.84 mV (ff,
125 C) and +0.22 mV (ss, -40 C) at the 15 points. The area is 302 um2 (15.2 um by 19.9 um)
with 59.7 fF of wiring.

With 300 samples (``make montecarlo``, 14 minutes on three cores) the sigma is 3.77 mV,
3.85 mV and 4.01 mV at -40 C, 27 C and 125 C, and every sample lies within 11.3 mV.

Against capacitance only (the same ``signoff sim`` at tt and ss with ``parasitics = "c"``),
wire resistance moved the nominal offset by at most 0.31 mV and lengthened the decision
time by 0.31 ns to 0.63 ns. The 120 mismatch runs of sign-off took 3 minutes on two
cores.

The bench was also run at fast and hot with a low supply (ff and fs at 125 C, 1.14 V) and
at slow and cold with both supply ends (ss and sf at -40 C, 1.14 V and 1.26 V), through
``signoff sim`` with ``--at vdd=...``. The comparator decided in every case, in at most
20.2 ns, with a nominal offset within 0.6 mV.

Offset bench
------------

``benches/cmp_offset.sp`` finds the offset of one mismatch sample in one transient by a
successive-approximation search, with a 200 ns clock. The first search decision is made at
0 mV. Each later level lies half the previous step away, below after a high decision and
above after a low one, and the first step is 16 mV. Ten decisions reach +-32 mV, six sigma
of the 5 mV aim, and leave the flip inside one code of 62.5 uV, whose middle is the offset.
Each level is set at the falling clock edge, so it is held through the precharge and the
next decision. The search is made of the bench's own behavioural sources and switches with
hysteresis, which hold the decisions, while the cell stays the transistor netlist.

The flip depends on the previous decision. Bisections over single decisions, each after a
decision at -50 mV or at +50 mV, put the flip after a high decision 0.45 mV higher on the
schematic and 0.6 mV higher on the extracted netlist with capacitance only (two samples at
tt, 27 C). We therefore put a decision at -50 mV before every search decision, so the
offset is the flip after a low decision, as in the staircase bench that this one replaced.
The search takes 20 decisions in all.

After the search come a decision at -32 mV and one at +32 mV. The offset is read as DOUT
rises at +32 mV, so a sample whose flip lies beyond the reach on either side prints no
offset and its run fails. One decision at -50 mV and one at +50 mV then give the decision
times, and 2 us with the clock stopped low and 2 us stopped high give the static current.
Each output is loaded with 50 fF.

A run takes 0.8 s with capacitance only and 2.6 s with wire resistance, including the
model load (mean of the six runs at tt and ss). The staircase of 320 decisions took 3.6 s
and 26 s at tt, 27 C.

For two samples on the schematic at tt, 27 C the search agrees with a bisection over 14
separate decisions, each after a low one (``tests/test_offset.py``). Seed 3 gives 1.406 mV
against 1.436 mV, and seed 4 gives -4.156 mV against -4.162 mV. Over eleven samples (the
nominal and seeds 1 to 10) the two differed by at most 0.072 mV, and the test allows one
code plus 0.04 mV. These samples were drawn on the netlist written one instance per
device. Written one instance per finger, each finger draws its own mismatch, so the
samples changed: seed 4 now flips at +6.48 mV by the bisection and +6.53 mV by the
search, and the test takes seed 7 (about -4.2 mV) as its case of the other sign, beside
seeds 3 and 4. On stand-ins from
ideal elements, flips at +-1.3 mV and +-31.9 mV are found within half a code, and flips at
+-32.1 mV and 45 mV fail the run.
