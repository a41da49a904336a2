Noise allocation
================

The noise allocation decides how much noise each integrator of dsm2 may add, what that
costs in current, and from that the capacitors and the OTA targets that the OTA sizing
reads. ``make budget`` runs it (``python -m douse budget specs/dsm2.toml --tables
build/gmid --out build/budget``, about 45 s) and writes its figures into
``build/budget``, summed up in ``budget.md``. The inputs it takes as given are the
``[budget]`` record of ``specs/dsm2.toml``. The point it chooses is the generated
``[allocation]`` record at the end of that file, which ``make allocation`` copies from
``build/budget/allocation.toml`` after a deliberate change and which
``tests/test_budget_build.py`` holds equal to what the command writes. Every figure below
comes from that run on the gm/ID tables that ``make gmid`` builds.

One integrator
--------------

For one integrator and a given input-referred white noise power P (V2 per sample,
differential) ``douse.budget.integrator`` finds the least OTA current. The noise splits
between kT/C and the OTA's noise:

::

    P = 4kT (1 + Cdac/Cs) / Cs + s^2 (Sw NBW + F / a1)
    Sw = 2 (4kT xi gm1 + S4 + S7) / gm1^2
    s = 1 + (Cp + Cdac) / Cs

Sw is the OTA's white density referred to its input, with the input pair's channel noise
(noise factor xi from the gm/ID tables) and the drain-current noise S4 of the NMOS loads
(M4) and S7 of the PMOS sources (M7) at their side currents. F is the loads' flicker in
the band, referred to the input through gm1, which counts against the first integrator at
its in-band weight a1 (the second integrator's noise is shaped, so its F is left out).
``douse.budget.loads`` runs ngspice .noise on each drawn group at its own current at every
corner at 125 C, because the tables hold single devices up to L = 4 um only, and a design
that needs another current draws the group wider at the same density. The drawn M4 is
sixteen 8/4 um nfet_01v8_lvt in series and M7 four 1/4 um pfet_01v8_lvt in series. M4 is
8 um wide because sixteen 4/4 um devices would need 0.37 V of saturation voltage at 125 C,
which the NMOS side of the first stage cannot hold at sf and ff, while at 8 um they need
0.26 V. For one 4/4 um device and one 4/1 um pfet the run agrees with the tables' own
.noise within 5 % (``tests/test_budget_loads.py``). A long stack's density rises again
above a few hundred kHz, where its inner nodes stop degenerating the upper devices, so S4
is the mean density from 100 kHz to 2 MHz, where the sampled noise is gathered.

Cs sets Ci = Cs/c, and the loads follow. In phase 2 the OTA drives Ci in series with
Cs, Cdac and Cp, plus its output wiring and CMFB sense capacitors. In phase 1 it holds
with beta near one and drives the next integrator's Cs (the comparator and Cg for the
second integrator). The closed-loop pole of phase 2 is p = beta wu / (1 + beta gm1/gm3)
(finding R5), the zero is gm3/Cc = wu / (gm1/gm3), and the noise bandwidth is that of
beta H(s) = (1 + s/z) / (1 + s/p + s^2 / (beta wu q)) with one non-dominant pole q:

::

    NBW = (b2 + a^2) / (4 b1 b2),  a = 1/z, b1 = 1/p, b2 = 1 / (beta wu q)

Above gm3/Cc the loop gain stays flat, so the zero lifts NBW above p/4, and a higher
non-dominant pole lifts it further. The second stage is sized for q at least twice wu,
and NBW is taken with q at four times wu, the most that the OTA sizing may place it. The
step (the largest charge packet, c1 times 1.2 V for the first integrator) must settle to
``end_error`` of itself within the 1.913 us of phase 2, first slewing and then at p, as
the behavioural loop's ``remaining`` computes it. For each pole the least slew rate that
meets this is found, and the current is then

- the input pair, gm1 / (gm/ID) with gm1 from the noise, raised where the internal slew
  2 I1 / Cc falls short,
- the M7 sources, where gm3 = gm1 / (gm1/gm3) needs more current through M3 and M4 than
  the input pair gives,
- the second stage, the larger of gm5 / (gm/ID) for the non-dominant pole on the larger
  phase load, and the slew current SR (Cc + CL) / 2.

The gm/ID values are those of each device group's design current density (gm/ID at tt,
27 C) looked up at every corner at 125 C, and the corner with the least gm/ID sets the
current. That is fs for the 1 um PMOS input pair (16.6 against 20 at tt, 27 C) and ss
for the NMOS cascode and driver. A bounded search over the kT/C share and the pole gives
the least current. It lands where the step just settles after a short slew (p = 0.63 MHz,
0.57 V/us for the first integrator).

Current falls as 1/P only over part of the range. ``build/budget/departures.csv`` gives
the slope of log current against log noise, and ``douse budget`` prints where it leaves
-1 by more than 10 % and what binds there:

.. list-table:: Where current leaves inverse proportion to noise (``make budget``)
   :header-rows: 1

   * - Integrator
     - Noise (V2 per sample)
     - Slope
     - Cause
   * - first
     - 1.2e-10 to 1.2e-8
     - -1.00 to -0.92
     - inverse within 10 %
   * - first
     - 1.8e-8
     - -0.89
     - fixed parasitics (summing-node and output wiring), 7 % of Cs + Cc
   * - first
     - 2.6e-8 to 3.8e-7
     - -0.76 to -0.07
     - the input pair's smallest width, set for its flicker share, whose gate loads
       the summing node
   * - first
     - 5.6e-7 and up
     - near 0
     - the 100 fF floor on Cc
   * - second
     - 5e-8 to 1.3e-7
     - -0.87 to -0.72
     - fixed parasitics, 10 % to 23 % of Cs + Cc
   * - second
     - 2e-7 to 3.2e-7
     - -0.51 to -0.23
     - the floor of 8 units on Cs2
   * - second
     - 5e-7 and up
     - -0.01 to 0
     - the floors of 8 units on Cs2 and of 100 fF on Cc

The chosen first integrator sits at 2.0e-8 V2, where the slope is -0.89, so it is just
past the inverse law. The second sits at 2.5e-7 V2 on its floor of 8 units on Cs2. The
input pair's flicker departs from the law in another way. It costs no current, only area,
so it is a fixed part of the budget that current cannot buy down.

The whole loop
--------------

The weight of each integrator's noise at the output in the band comes from the loop's
own transfer functions (``douse.budget.transfer``). The loop's equations, with the
quantizer replaced by its gain 1/(c1 c2) and an additive error, give the response from
each source to v, and the weight is (2/fs) times the integral of its square over the
band, referred to the input by the signal transfer. For the plain loop the first
integrator's weight is 1/OSR = 7.81e-3 and the second's 2.510e-5, against
pi^2 / (3 OSR^3) / c1^2 = 2.510e-5 for the first-order shaped noise divided by the gain
ahead of it. The Cg loop moves neither by more than 1e-6 of itself.

``douse.budget.allocate`` minimises the total current under a total in-band noise with
scipy (SLSQP on the logarithm of each noise) and gives the closed form of the thesis
(equation 3.27) for costs of the form K/P. With K taken from Douse's model at the
optimum, the two agree to 6.7e-8, and the first integrator takes 96.2 % of the
integrators' output noise and 88 % of the OTA current. On Douse's own costs the closed
form misplaces the second integrator's noise by a factor of 1.8 (largest relative
difference 0.83), because that integrator sits on its floor of 8 units on Cs2, where its
current falls far more slowly than 1/P. ``build/budget/share.png`` shows the current of
both OTAs against the first integrator's share of the output noise, with the optimum
marked.

Two loops
---------

The plain loop puts both NTF zeros at DC. The Cg loop adds y1[n+1] -= g y2[n], a small
capacitor Cg that samples y2 in phase 1 and is dumped cross-coupled into the first
summing node in phase 2 (``[model] g`` and ``Plan.g`` in the behavioural loop, g = 0 the
plain loop). Both loops' quantization comes from one run set, the sndr bench's own
three tones, 2^16 periods, seed 7 and Kaiser window (finding C3), in
``build/budget/sweep.csv`` and ``build/budget/loops.png``:

.. list-table:: Ideal loop at -6 dBFS (``make budget``)
   :header-rows: 1

   * - g
     - 113 Hz (dB)
     - 332 Hz (dB)
     - 910 Hz (dB)
     - Worst (dB)
   * - 0
     - 85.17
     - 83.97
     - 85.97
     - 83.97
   * - 3e-4
     - 87.37
     - 87.61
     - 89.78
     - 87.37
   * - 4e-4
     - 88.69
     - 88.17
     - 89.79
     - 88.17
   * - 4.016e-4 (pi^2 / (3 OSR^2 c2))
     - 89.42
     - 87.33
     - 88.94
     - 87.33
   * - 5e-4
     - 87.47
     - 88.79
     - 88.78
     - 87.47
   * - -5e-4 (Cg wired straight)
     - 80.28
     - 79.66
     - 80.72
     - 79.66

The worst tone moves by 0.8 dB between g of 4.0e-4 and 4.016e-4 and by 1.8 dB over the
band around the optimum, because the 1-bit loop is chaotic, and a drawn Cg of a few fF is
mostly perimeter and known to 10 % to 20 % only. The Cg loop is therefore booked at the
most quantization over 0.8 to 1.2 times its g, each tone at its own most: 9.6e-11 V2
(86.7 dB) around the optimum, against 1.80e-10 V2 (83.97 dB) for the plain loop. Wired
straight (g < 0), Cg loses 4 dB to 8 dB at every tone, which is finding C1
(``tests/test_budget_loops.py``).

Without a zero at DC the Cg loop reads DC inputs low. Over 2^17 periods the mean output
less the input is -1.3e-4 Vref at 0.3 Vref and -5.42e-4 Vref at 0.8 Vref for g = 5e-4,
and -1.0e-4 to -4.3e-4 Vref for g = 4e-4, a gain error near 0.05 %, against at most
9.5e-6 Vref for the plain loop (finding C4). The datasheet will state it.

The dsm2 budget at 125 C
------------------------

Every in-band contributor is summed at 125 C for a -6 dBFS tone (0.045 V2). The
quantization is the ideal loop's at each tone, kT/C and the OTA's noise come from the
integrator model, the flicker of the input pair from the tables' flicker density for the
chosen area at the corner with the most flicker, and the allowance for settling error and
distortion is the plan's 0.3e-10 V2. For each predicted worst-tone SNDR the allocation
finds the least current of both OTAs, trying input-pair widths from 20 um to 1280 um for
the flicker share, and ``build/budget/trade.png`` shows the trade for both loops up to
each loop's ceiling (85.5 dB for the Cg loop as booked, 83.3 dB for the plain loop):

.. list-table:: Least current of both OTAs (``make budget``)
   :header-rows: 1

   * - Predicted worst-tone SNDR at 125 C
     - Plain loop (uA)
     - Cg loop (uA)
   * - 81.5 dB
     - 16.49
     - 10.10
   * - 82 dB
     - 23.33
     - 11.90
   * - 83 dB
     - 105.31
     - 17.70
   * - 86 dB (stretch row)
     - not reached
     - not reached

The Cg loop is chosen. The stretch row is out of reach of both loops, as finding R2
expected. The chosen point is drawn as follows:

.. list-table:: Chosen point (``[allocation]``)
   :header-rows: 1

   * - Contributor
     - In band (V2)
   * - quantization at the worst tone (332 Hz, most over 0.8 to 1.2 times g = 4.04e-4)
     - 0.91e-10
   * - kT/C of the first integrator (Cs1 = 2.61 pF)
     - 0.66e-10
   * - first OTA, white noise in the band
     - 0.06e-10
   * - first OTA, white noise sampled into the band
     - 0.81e-10
   * - first OTA, input-pair flicker (127/1 um)
     - 0.12e-10
   * - first OTA, flicker of M4 and M7
     - 0.06e-10
   * - second integrator, first-order shaped
     - 0.06e-10
   * - settling error and distortion
     - 0.30e-10
   * - predicted SNDR at 113, 332 and 910 Hz
     - 81.96 dB, 81.80 dB, 82.22 dB

The capacitors are whole units of a 5 x 5 um cap_mim_m3_1 (53.3 fF at typical from the
kit's area, perimeter and width change). Each half of the fully differential block holds
Cs1 = 49, Ci1 = 196, Cs2 = 8, Cdac2 = 4 and Ci2 = 16 units, so the block draws 546 units,
29.1 pF and about 21000 um2 at a 6.2 um pitch before dummies. Cg is a 1.3 x 1.3 um
square of 4.22 fF, which gives g = 4.04e-4 with Ci1 = 10.44 pF (the kit's rule capm.1
allows 1 um). The matching of a ratio is set by the area of the capacitors and hardly by
the unit. The kit's mismatch term (2.8 % um over the square root of the area) gives at
most 0.09 % for c1, 0.24 % for c2 and 0.31 % for b2 with units of 3 um to 10 um
(``build/budget/units.csv``). The unit therefore sets the granularity and the array area.
The 5 um unit draws the least capacitance of the candidates with an array within 9 % of
the smallest, while 10 um units would draw 32.6 pF because Cs2 must then round its
426 fF floor up to four units (826 fF) to keep Cdac2 whole.

.. list-table:: OTA targets (``[allocation.ota1]`` and ``[allocation.ota2]``)
   :header-rows: 1

   * - Target
     - First OTA
     - Second OTA
   * - gm1, gm3, gm5 (uS)
     - 15.5, 28.3, 37.7
     - 1.18, 2.14, 6.79
   * - Cc (pF)
     - 2.12
     - 0.20
   * - unity-gain frequency (MHz)
     - 1.17
     - 0.94
   * - phase 2: beta, load (pF), closed-loop pole (MHz)
     - 0.77, 2.56, 0.63
     - 0.53, 0.57, 0.38
   * - phase 1: beta, load (pF)
     - 0.95, 1.13
     - 0.87, 0.29
   * - non-dominant poles over the unity-gain frequency
     - 2 to 4
     - 2 to 4
   * - slew rate (V/us, differential)
     - 0.57
     - 0.46
   * - input pair, M7, second stage (uA a side)
     - 0.94, 0.80, 3.03
     - 0.071, 0.061, 0.55
   * - input pair (um)
     - 127/1
     - 9.6/1
   * - white noise (nV/rtHz), noise bandwidth (MHz)
     - 64.0, 1.92
     - 233, 0.98

.. list-table:: Current budget (``[allocation.current_ua]``)
   :header-rows: 1

   * - Line
     - uA
   * - first OTA
     - 9.54
   * - second OTA
     - 1.36
   * - bias, IBIAS and replicas (VCMI replica of one input branch, M5 replica at a quarter)
     - 2.70
   * - comparator (0.23 uA static at fs, 125 C from its bench, with its switching)
     - 0.30
   * - clock generator (estimate until its bench exists)
     - 0.50
   * - reference charge, 2 fs (Cs1 + Cdac2) Vref for both halves
     - 0.87
   * - leakage at fs, 125 C, 1.26 V from the tables (50 um of 1 um PMOS, 40 um of
       sampling NMOS)
     - 0.98
   * - total, against 30 uA and the 15 uA stretch row
     - 16.24

This is a budget, not a measurement. The OTA sizing must hold these targets with
headroom at every corner (M4 is a 64 um long stack), and the pole-zero model and the
ota_noise bench will check the margins and the noise that these figures assume.

Checks by a second method
-------------------------

- The kT/C line equals 4kT / (Cs1 OSR) at 398 K, and the sampled and in-band OTA lines
  sum to Sw NBW (1 + Cp/Cs)^2 / OSR (``tests/test_budget_build.py``).
- The second integrator's weight equals pi^2 / (3 OSR^3) / c1^2 within 1 %, and the
  noise bandwidth formula equals a numerical integral of the closed loop's response
  (``tests/test_budget_parts.py``, ``tests/test_budget_integrator.py``).
- The loads' .noise of a single device agrees with the gm/ID tables' own within 5 %
  (``tests/test_budget_loads.py``).
- The thesis's case below runs the same allocation code on a published design.

The thesis's case
-----------------

The noise allocation that sizes dsm2's integrators is first run on a published case.
Section 3.4 of the thesis "Design of a 3.3-V 16-bit 1-MS/s delta-sigma
analog-to-digital converter in a 0.5-um CMOS technology" optimises the power of the
first three integrators of its 2-1-1 cascade, and its table 3.9 lists the result. We
rebuild that optimisation in the thesis's own terms (``douse.budget.thesis``, record
``[budget.thesis]`` in ``specs/dsm2.toml``) and put our figures beside the table. The
figures below were made by

::

    python -m douse.budget.thesis specs/dsm2.toml build/budget

which writes ``build/budget/thesis.csv`` and ``build/budget/thesis_share.png`` and prints
the weights and the constants backed out of table 3.9.

Integrator model
~~~~~~~~~~~~~~~~

Each integrator has a two-stage opamp with Miller compensation Cc. We read the
input-referred noise of equation 3.15 as

::

    P_N = 2kT [ (1 + b)/Cin + 1/(gamma (1 + b) Cin) + n beta/(3 Cc) ]
    beta = 1 / (1 + alpha (1 + b))

where alpha = Cin/CF and b is the other input capacitors over Cin. The middle term is the
switch noise 2kT R_sw beta wu of appendix A, with R_sw set by equation 3.14 so that the
switch time constant is 1/gamma of the opamp's. The text at equation 3.15 is broken into
fragments, and this is the form that follows from appendix A and equation 3.14. With the
internal and external slew rates equal (equation 3.17), the power is

::

    P = SR Vdd (2 Cc + CL),   CL = Cin [ (1/alpha || (1 + b)) + b_par ]

For P_N = 2kT (A/Cin + B/Cc) and P = SR Vdd (2 Cc + L Cin) the least power is
K_P SR Vdd / P_N with K_P = 2kT (sqrt(2B) + sqrt(A L))^2, at Cin/Cc = K_IN = sqrt(2A/(L B))
(equations 3.21 and 3.22). The module finds the same point numerically, by a bounded
scipy search over the part of P_N that is left to Cin, and both are kept so that each
checks the other.

.. list-table:: Constants of ``[budget.thesis]``
   :header-rows: 1

   * - Constant
     - Integrator 1
     - Integrator 2
     - Integrator 3
     - Source
   * - alpha
     - 0.5
     - 0.5
     - 0.5
     - Table 3.3 (Ga1, Gb1 and a1 Ga2)
   * - b
     - 1
     - 0
     - 2
     - Our reading, because table 3.5 is lost. Section 3.2.4 says integrator 1 samples u
       and y1 on two capacitors and integrator 2 uses one capacitor for both. Table 3.3
       gives y1 the same gain as u, and y2 twice the gain of x2 at integrator 3.
   * - n
     - 4
     - 4
     - 4
     - Our reading of figure 3.19 (input pair and first-stage loads). The text we have
       gives no number.
   * - SR (V/us)
     - 470
     - 430
     - 520
     - Table 3.6
   * - gamma
     - 4
     - 4
     - 4
     - Section 3.4.1, at equation 3.14
   * - b_par
     - 0.3
     - 0.3
     - 0.3
     - Section 3.4.1, at equation 3.19
   * - Vdd
     - 3.3 V
     - 3.3 V
     - 3.3 V
     - The thesis's title and figure 3.11
   * - Temperature
     - 300 K
     - 300 K
     - 300 K
     - Our choice, as the text gives none

The total is -103 dB against 0 dB = 1.28 V^2 (section 3.4.3), at an OSR of 32
(section 3.1).

Weights from the cascade
~~~~~~~~~~~~~~~~~~~~~~~~

The weight a_i of integrator i's input-referred noise is computed from the linearised
cascade of ``douse.model.cascade``, with the same stage equations and the same
cancellation filters. Each quantizer becomes the gain that makes its stage's NTF ideal
plus an error, as the cancellation assumes. The noise enters at the integrator's main
input with the signal's gain, and a_i is (2/fs) times the integral of ``|H_i|^2`` from DC to
fs/(2 OSR), so a_1 = 1/OSR. The generic part is ``douse.budget.weights.inband``. In this
linear model the input reaches the output as z^-4, e1 and e2 cancel exactly and e3 comes
out as 8 D^4, which a test checks across the band.

.. list-table:: Weights at OSR 32
   :header-rows: 1

   * - Integrator
     - Loop
     - A_i^2 times shaping share (table 3.8)
     - Difference
     - Injected noise, simulated / loop
   * - 1
     - 0.03125
     - 0.03125 (1/OSR)
     - 0
     - 0.997
   * - 2
     - 4.014e-4
     - 4.016e-4 (4 pi^2 / (3 OSR^3))
     - -0.05 %
     - 0.961
   * - 3
     - 9.279e-6
     - 3.716e-5 (64 pi^4 / (5 OSR^5))
     - -75 %
     - 0.942
   * - 4
     - 2.553e-7
     - 2.558e-7 (64 pi^6 / (7 OSR^7))
     - -0.19 %
     - 0.922

The small differences at integrators 2 and 4 are the small-angle approximation of the
shaping share. The last column comes from ``cascade.simulate`` with white noise of
fixed seed (7) injected at one integrator's input over 2^18 samples. Its in-band output
noise, less that of the same run without it, is divided by the noise variance. The tests
require 10 %.

The loop gives the noise at integrator 3's input the in-band gain 4 D^2, where table
3.8 has 8. Integrator 3 samples x2, and our cascade passes stage 1's error to the output
with k1 = 1/(Ga1 Gb1) = 4 per unit of x2. Table 3.8's 8 (its symbolic row reads 2/(Gb1 a1) in our copy) is the gain
from stage 2's input w2 = a1 x2, which is the same noise referred through a1 = 0.5. The
text we have does not show which node the thesis refers integrator 3's noise to, and the
allocation below uses the loop's weights.

Allocation and table 3.9
~~~~~~~~~~~~~~~~~~~~~~~~

``allocate.closed_form`` (costs K_P SR Vdd) and ``allocate.optimise`` (one cost function
per integrator, the numerical least power above) share the -103 dB among integrators 1
to 3. Their largest relative difference is 4.5e-7, over the noise and power of each
integrator and the capacitors of each design. The first integrator takes 89.8 % of the
output noise and the same share of the power, then 8.4 % and 1.8 %, because the closed
form makes each power share equal to its noise share.

.. list-table:: Noise and power beside table 3.9 (``build/budget/thesis.csv``)
   :header-rows: 1

   * - Integrator
     - Noise (dB)
     - Table 3.9 (dB)
     - Power (mW)
     - Table 3.9 (mW)
     - Power ratio
     - Table 3.9 ratio
   * - 1
     - -88.42
     - -88.5
     - 55.32
     - 56
     - 1
     - 1
   * - 2
     - -79.79
     - -79.8
     - 5.18
     - 5.3
     - 0.0936
     - 0.0946
   * - 3
     - -70.03
     - -73.6
     - 1.13
     - 2.0
     - 0.0205
     - 0.0357

.. list-table:: Capacitors and currents beside table 3.9
   :header-rows: 1

   * - Integrator
     - Cc (pF)
     - Table 3.9
     - Cin (pF)
     - Table 3.9
     - I_D1 (mA)
     - Table 3.9
     - I_D6 (mA)
     - Table 3.9
   * - 1
     - 7.31
     - 6.4
     - 16.19
     - 15.7
     - 1.718
     - 1.74
     - 6.664
     - 6.76
   * - 2
     - 1.000
     - 1
     - 1.706
     - 1.75
     - 0.2151
     - 0.22
     - 0.5697
     - 0.6
   * - 3
     - 0.107
     - 0.25
     - 0.297
     - 0.54
     - 0.0279
     - 0.063
     - 0.144
     - 0.25

``build/budget/thesis_share.png`` shows the power of the three integrators against the
first integrator's share of the output noise, with the other two allocated at least
cost for each share. The least is 61.6 mW at 89.8 %. The curve is flat near it, so a
share from 86 % to 93 % costs less than 1 mW more. Table 3.9 adds up to 63.3 mW.

Differences from table 3.9
~~~~~~~~~~~~~~~~~~~~~~~~~~

Some constants can be backed out of table 3.9's own rows. They are compared here and
were not fitted.

.. list-table:: Constants backed out of table 3.9 (``douse.budget.thesis.back_out``)
   :header-rows: 1

   * - Integrator
     - SR (V/us)
     - 2 I_D1/Cc
     - K_IN
     - Cin/Cc
     - CL/Cin
     - (2 I_D6/SR - Cc)/Cin
     - P_N at the table's Cin and Cc (dB)
     - Table 3.9 (dB)
   * - 1
     - 470
     - 544
     - 2.21
     - 2.45
     - 1.30
     - 1.18
     - -88.10
     - -88.5
   * - 2
     - 430
     - 440
     - 1.71
     - 1.75
     - 0.967
     - 0.987
     - -79.84
     - -79.8
   * - 3
     - 520
     - 504
     - 2.78
     - 2.16
     - 1.50
     - 1.37
     - -72.94
     - -73.6

Integrator 3 gets 3.6 dB more noise and 43 % less power than in table 3.9. The main
cause is its weight, a quarter of table 3.8's as explained above. With table 3.8's
weights the same model gives -88.50 dB and 56.3 mW, -79.87 dB and 5.28 mW, and
-73.12 dB and 2.31 mW. Integrators 1 and 2 then match the table within 0.1 dB and 1 %
of power.

What is left at integrator 3 (0.5 dB and 15 % of power with table 3.8's weights) comes
from b. Our b = 2 gives K_IN = 2.78, where the table's capacitors give 2.16. With b = 1
and table 3.8's weights, integrator 3 comes out at -73.64 dB, 2.04 mW, Cc = 0.243 pF,
Cin = 0.538 pF, I_D1 = 0.0632 mA and I_D6 = 0.245 mA, all within 3 % of the table. The
thesis therefore appears to take a1 x2 and y2 at one gain on two equal capacitors, which
would also explain why table 3.8 refers integrator 3's noise to a1 x2. Since the text we
have does not say so, the record keeps b = 2 from the gains of table 3.3.

Integrator 1's Cc is 14 % above the table's and its Cin 3 % above, while its noise,
power and currents are within 1.5 %. The table's own row gives SR = 2 I_D1/Cc = 544 V/us
instead of the 470 V/us of table 3.6, and CL/Cin = (2 I_D6/SR - Cc)/Cin = 1.18 instead
of our 1.3. No cause was found. Note that the thesis's opamp sizing in chapter 4
(table 4.2) keeps Cc = 6.4 pF.

The remaining differences of a few percent (integrator 2's I_D6 is 5 % low) are within
the rounding of table 3.9. Its rows give P/(2 I_D1 + 2 I_D6) of 3.29 V, 3.23 V and
3.19 V instead of 3.3 V, so its printed powers and currents disagree among themselves
by up to 3 %.
