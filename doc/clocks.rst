Clock generator
===============

``dsm2_clkgen`` makes the two non-overlapping phases of dsm2 from CLK (256 kHz, 50 %
duty cycle), a delayed copy of each, the complement of each for the PMOS of the
transmission gates, and the comparator strobe. Phase 1 runs while CLK is high and phase
2 while it is low.

The core is a cross-coupled NOR pair. The NOR of phase 1 takes the inverted CLK and the
end of phase 2's feedback line, and the NOR of phase 2 takes the buffered CLK and the
end of phase 1's line. Each NOR output runs through two lines of long-channel inverters
in series. The first line (two stages) gives the delayed copy, and the second (four
stages) holds the other phase's NOR low until the delayed copy has fallen, so the other
phase can only rise a second line later. The delayed phase is the OR of the phase and
its delayed copy, as in the thesis's generator (Design of a 2-1-1 cascade delta-sigma
modulator, section 4.6). It rises with its phase and falls one line later, so the
OTA-side switch of a sampling capacitor opens on phase 1 before the input-side switch
opens on phase 1 delayed. Each of the nine outputs has a predriver and a driver, and
the strobe is a buffered copy of the phase-1 NOR on its own predriver.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 256 kHz, 50 % duty cycle, CMOS levels
   * - P1, P1B
     - output
     - phase 1 and its complement
   * - P1D, P1DB
     - output
     - phase 1 delayed (rises with P1, falls after it) and its complement
   * - P2, P2B, P2D, P2DB
     - output
     - the same for phase 2
   * - STROBE
     - output
     - comparator clock, rises at the start of phase 1
   * - VDD, VSS
     - supply
     - 1.2 V (1.14 V to 1.26 V), 0 V

Sizing
------

The sizes live in the ``[clkgen]`` record of ``specs/dsm2.toml``, and
``douse.circuits.clkgen`` writes the netlist from it. Only nfet_01v8_lvt and
pfet_01v8_lvt are used. Every PMOS sits off with its gate at its source in one state, so
every PMOS is at least 1 um long (finding R4), and the netlist writer refuses a shorter
one. The NMOS are 0.35 um long except in the lines.

.. list-table:: Sizes in um (W/L, one finger each)
   :header-rows: 1

   * - Group
     - NMOS
     - PMOS
   * - input inverters, NOR gates, predrivers
     - 0.5/0.35
     - 1/1 (input), 1.5/1 (NOR, series pair; predrivers)
   * - line inverters
     - 0.42/2
     - 0.42/2
   * - drivers
     - 2/0.35
     - 6/1

The lines set the timing. After extraction each gap stage adds about 3.5 ns at tt,
27 C (20.8 ns with six gap stages and 13.7 ns with four, capacitance only). Two stages per delayed copy and
four per gap put the extracted gap between 9.1 ns and 21.9 ns, near the middle of the
5 ns to 40 ns of clock_nonoverlap on a log scale. With six gap stages it was 13.6 ns to
31.7 ns (capacitance only), 8 ns short of the upper limit at ss.

Loads
-----

Each output is loaded in the bench with the gates it will drive in dsm2. Until the
integrators are built, ``[clkgen.load]`` lists the planned switches of both integrators
and both common-mode feedback loops, and ``python -m douse.circuits.clkgen
specs/dsm2.toml`` turns them into a capacitance per output. A gate counts its ``cgg``
from the gm/ID tables at tt, 27 C with 1.2 V on the gate and source and drain together
(2.35 fF/um for a 0.35 um NMOS, 7.7 fF/um for a 1 um PMOS), and each output gets 50 fF
of wiring. The first integrator's switches are the 4 pF gates of ``[switches.input]``
and ``[switches.vcmi]`` scaled to Cs1 = 2.61 pF, the second's are the smallest gates, and
each common-mode loop has four transmission gates of 1/0.35 um and 2/0.35 um on each
phase. Both DAC gates of each side are counted on P2D as if it drove them directly,
which is pessimistic by about the DAC logic's own input capacitance. A test holds the
record to the estimate.

.. list-table:: Load per output in fF, as the bench uses it
   :header-rows: 1

   * - P1
     - P1B
     - P1D
     - P1DB
     - P2
     - P2B
     - P2D
     - P2DB
     - STROBE
   * - 109.1
     - 242.0
     - 122.4
     - 194.9
     - 109.1
     - 242.0
     - 180.8
     - 305.9
     - 72.2

Layout
------

The layout is drawn by ``douse.layout.clkgen`` and wired by our channel router
(``douse.layout.route``) in its plain mode. It has three pairs of rows, each an NMOS
row and a PMOS row whose devices line up so that each gate's two transistors share
x. The bottom pair holds phase 1's NOR gates and its two lines from left to right, the
top pair holds phase 2's from right to left, so each line ends beside the other phase's
NOR. The middle pair holds the predrivers and drivers, phase 1's on the left and phase
2's on the right, with the 6 um driver PMOS in their own row. Transistors of one size
with a common drain or source share a strip of diffusion. Each row has VSS or VDD taps
so that no diffusion lies more than 10 um from a tap of its row. met3 is kept free. The
cell is 32.1 um by 30.9 um (992 um2) with 172 fF of wiring capacitance, and
``build/gds/dsm2_clkgen.png`` shows it (``make layout`` writes the picture).

Sign-off extracts the cell with wire resistance (``parasitics = "rc"``, 590 resistors).
A clocks run then takes about 40 s instead of 6 s to 9 s with capacitance only, and at
tt the gap grows by 0.11 ns at each temperature.

Bench
-----

``python -m douse.benches clocks`` is the command bench that signoff runs at each
point. It writes ``benches/clocks.sp`` with the point's models, the extracted netlist and
the loads, runs four periods of CLK at 256 kHz with 2 ns edges, then 2 us with CLK
stopped low and 2 us stopped high, and reads the outputs' crossings of half the supply
from the raw file. The first period is start-up. For each later CLK edge it takes the
last edge that opens a switch of the phase ending (P and PD falling, PB and PDB rising)
and the first edge that closes a switch of the phase starting, and the gap is the time
between them. A phase pair that overlaps gives a negative gap, and an output with no
edge, or with two edges of one sense, in the half period after a CLK edge fails the run.

.. list-table:: Figures the bench prints
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - nonoverlap_ns
     - shortest and longest gap over both transitions (printed twice)
     - clock_nonoverlap, 5 ns to 40 ns
   * - delayed_ns
     - least lag of a delayed phase behind its phase on the opening edges (also
       p1d_after_p1_ns and p2d_after_p2_ns)
     - clock_delayed_order, at least 1 ns (our own)
   * - strobe_after_p2_ns
     - strobe rise after the last switch of phase 2 opens
     - clock_strobe, at least 1 ns (our own)
   * - strobe_after_p1_ns
     - strobe rise against P1's rise
     -
   * - i_avg_ua, i_static_low_ua, i_static_high_ua
     - average current over three periods, and with CLK stopped low and high
     -

Two checks tie the figures to other numbers. On the schematic at tt, 27 C the average
current lies between the loads' own C V f and twice that (``tests/test_clocks.py``),
and stand-in edges with known gaps give back those gaps in either order.

Results
-------

The figures below come from ``signoff sim signoff/dsm2.toml clocks --corner
tt,ss,ff,sf,fs --at temp=-40,27,125`` on the extracted netlist with wire resistance, at
the sources of commit f0fcb1d, where each corner has its own supply (ss 1.14 V, ff 1.26 V,
the others 1.2 V). The same runs are judged in CI by ``signoff run``.

.. list-table:: Gap between the phases in ns, shortest to longest over both transitions
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 12.96 to 13.90
     - 13.84 to 14.78
     - 14.63 to 15.58
   * - ss
     - 20.95 to 21.90
     - 20.59 to 21.86
     - 20.28 to 21.55
   * - ff
     - 9.07 to 9.74
     - 10.13 to 10.85
     - 11.16 to 11.92
   * - sf
     - 17.32 to 17.74
     - 16.89 to 17.70
     - 16.41 to 17.46
   * - fs
     - 11.38 to 12.18
     - 12.65 to 13.53
     - 13.98 to 14.89

The shortest gap is 9.07 ns at ff, -40 C, as finding R10 expects. The longest is
21.90 ns at ss, -40 C, not at ss, 125 C (21.55 ns). At ss and sf the gap moves by less
than 1.5 ns over temperature, so there the slowest point is set by the process and the
supply rather than by temperature.

The delayed phases open their switches 4.68 ns (ff, -40 C) to 11.58 ns (ss, -40 C)
after their phases. The strobe rises 0.38 ns to 0.78 ns before P1 crosses half the
supply, because its driver carries a smaller load, and 9.36 ns to 21.11 ns after the
last switch of phase 2 has opened.

The average current at 256 kHz is 0.78 uA at tt, 27 C, and 0.69 uA to 0.88 uA at the
13 points without hot leakage. At 125 C it is 1.18 uA at ff and 1.61 uA at fs, of which
the static current with CLK stopped is 0.29 uA and 0.78 uA (the larger of the two
stopped states). At every other point the static current is under 0.06 uA. Most of the
running current is the loads: their 1.58 pF switched at 1.2 V and 256 kHz take 0.49 uA.
The current budget booked 0.5 uA for the clock generator, so it is short by about
0.3 uA, which ``signoff/pending`` holds until the supply bench measures the block.

Crossings
---------

The bench was also run once at slow and cold with both supply ends and at fast and hot
with the low supply, on the extracted netlist (``signoff sim signoff/dsm2.toml clocks
--corner ss,sf --at temp=-40 --at vdd=1.14,1.26`` and ``--corner ff,fs --at temp=125
--at vdd=1.14``).

.. list-table:: Gap in ns and delayed-phase lag in ns at the crossings
   :header-rows: 1

   * - Point
     - Gap
     - Delayed lag
   * - ss, -40 C, 1.14 V
     - 20.95 to 21.90
     - 10.79
   * - ss, -40 C, 1.26 V
     - 14.98 to 15.91
     - 7.76
   * - sf, -40 C, 1.14 V
     - 21.17 to 21.42
     - 10.41
   * - sf, -40 C, 1.26 V
     - 14.64 to 15.10
     - 7.24
   * - ff, 125 C, 1.14 V
     - 13.29 to 14.18
     - 7.04
   * - fs, 125 C, 1.14 V
     - 15.33 to 16.30
     - 8.30

Every gap lies between 13.3 ns and 21.9 ns, inside the 5 ns to 40 ns, so no case is kept
as a row. The supply moves the gap more than temperature does: 1.14 V against 1.26 V at
ss, -40 C is 21.9 ns against 15.9 ns.
