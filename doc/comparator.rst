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

The figures below come from the extracted netlist of commit bab608d. The offset and the
area are from ``signoff run signoff/dsm2.toml`` on a clean clone on two cores. The other
figures are from ``signoff sim signoff/dsm2.toml cmp_offset --samples 0 --corner
tt,ss,ff,sf,fs --at temp=-40,27,125``, where each corner has its own supply (ss 1.14 V,
ff 1.26 V, the others 1.2 V).

.. list-table:: Offset over 40 mismatch samples at tt
   :header-rows: 1

   * - Temperature
     - Mean
     - Sigma
   * - -40 C
     - -0.29 mV
     - 3.59 mV
   * - 27 C
     - -0.34 mV
     - 3.64 mV
   * - 125 C
     - -0.53 mV
     - 3.85 mV

.. list-table:: Decision time in ns, clock edge to DOUT at half supply, slower edge, 50 mV input
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 12.4
     - 10.6
     - 9.8
   * - ss
     - 19.6
     - 15.2
     - 13.0
   * - ff
     - 8.6
     - 7.9
     - 7.7
   * - sf
     - 12.6
     - 11.1
     - 10.1
   * - fs
     - 15.8
     - 12.0
     - 10.4

The static current with the clock stopped is 0.09 uA at ff and 0.23 uA at fs at 125 C,
and under 0.02 uA at every other point. The nominal offset lies between -0.9 mV (fs,
-40 C) and +0.3 mV at the 15 points. The area is 302 um2 (15.2 um by 19.9 um) with 59.7 fF
of wiring.

Sign-off extracts wiring capacitance only. With wire resistance as well (``parasitics =
"rc"``, 784 resistors from Magic) the nominal offset moved by at most 0.4 mV and the
decision time grew by at most 0.5 ns at tt and ss at the three temperatures, while a bench
run took 25 s instead of 3 s, which the 120 offset samples of CI can't afford.

The bench was also run at fast and hot with a low supply (ff and fs at 125 C, 1.14 V) and
at slow and cold with both supply ends (ss and sf at -40 C, 1.14 V and 1.26 V). The
comparator decided in every case, in at most 19.6 ns, with a nominal offset within
0.5 mV.

Offset bench
------------

``benches/cmp_offset.sp`` finds the offset of one mismatch sample in one transient. The
differential input steps by 0.2 mV every 200 ns clock period from -32 mV to +32 mV, and
each level is set at the falling clock edge so that it is held through the next decision.
The offset is the middle of the step at which DOUT first goes high. The staircase is
followed by one decision at -50 mV and one at +50 mV, which give the decision times, and
by 2 us with the clock stopped low and 2 us stopped high, which give the static current.
Each output is loaded with 50 fF. A run takes about 3 s including the model load.

For one sample (seed 3 at tt, 27 C) the staircase gives 1.5 mV and a bisection over 14
separate DC decisions of the same sample gives 1.41 mV (``tests/test_offset.py``). A
sample whose offset lies outside the staircase finds no flip, and its run fails rather
than passing.
