Behavioural loop
================

The sndr row of dsm2 is a figure of the behavioural loop, fed with the first OTA's
figures. Douse runs that loop in numpy-backed Python (``douse.model``), period by
period, with the effects of the real integrators switched on one by one. ``make model``
writes its figures, spectra and checks into ``build/model``, and ``model.md`` there
sums them up. The loop's record is ``[model]`` in ``specs/dsm2.toml``.

The loop
--------

Both integrators are delaying and fully differential, with bottom-plate sampling. The
comparator decides on y2 at the start of phase 1. In the same phase the first
integrator samples u and the second samples y1 while the first holds. In phase 2 both
DACs follow the decision and the charge moves onto Ci. With every effect off the loop
is exactly

::

    y1[n+1] = y1[n] + c1 (u[n] - v[n])
    y2[n+1] = y2[n] + c2 y1[n] - b2 v[n]
    v[n]    = Vref sign(y2[n])

with c1 = Cs1/Ci1 = 0.25, c2 = Cs2/Ci2 = 0.5 and b2 = Cdac2/Ci2 = 0.25. The loop can
also carry the NTF zero of a small capacitor Cg, as y1[n+1] -= g y2[n] with g from the
optional ``g`` of ``[model]`` (0, the plain loop, where it is absent). The noise
allocation compares both loops (``doc/budget.rst``), and every figure on this page is
of the plain loop except those of the overload recovery, which runs both. Reading the
record refuses capacitors whose ratios differ from the coefficients of
``[modulator]``, and a b2 other than 2 c1 c2. Voltages are differential, and full scale
is the differential reference, 0.6 V.

.. list-table:: Effects
   :header-rows: 1
   :widths: 14 60

   * - Effect
     - How the loop carries it
   * - gain
     - Charge conservation at the summing node with a finite DC gain A gives
       y[n+1] = p y[n] + g (Cs/Ci) (input - DAC), with
       p = (1 + (1 + Cp/Ci)/A) / (1 + 1/(A beta)) and g = 1 / (1 + 1/(A beta)), where
       beta = Ci / (Ci + Cs + Cp).
   * - bandwidth
     - The integration phase settles at the closed-loop pole
       beta wu / (1 + beta gm1/gm3) of finding R5. The zero at gm3/Cc jumps part of the
       step at once, so the error left after time t is
       step (1 - pole/zero) exp(-pole t).
   * - slew
     - A step whose linear response would be faster than the slew rate slews until the
       remaining error is slew/pole, then settles linearly. The error at the end of
       phase 2 is kept as the state's error and is not recovered in the hold phase.
   * - range
     - Each state is clipped to the OTA's differential output range.
   * - ktc
     - White noise of 4kT/C per period at the run's temperature on Cs1, Cs2 and Cdac2
       (both halves, both phases).
   * - ota_noise
     - The OTA's input-referred flicker noise is a sequence with the density
       Sw fc / f of its white density Sw and corner fc. Its white noise, sampled at the
       end of phase 2, is white per period with the power Sw times the closed-loop
       noise bandwidth. Both are scaled by 1 + Cp/Cs to the integrator's input.
   * - switches
     - Each half of a sampling capacitor settles in phase 1 (1.913 us) through its input
       gate at vcm +- u/2 and its VCMI gate, with their on-resistance from the gm/ID
       tables at the run's corner and temperature (finding R6). What is left of the
       previous DAC level is carried into the sample.

Each noise source has its own random stream from the record's seed (7), so turning one
source off leaves the draws of the others unchanged. The phase lengths follow from
the 40 ns of non-overlap that clock_nonoverlap allows at most.

The OTA figures are the plan's budget floors at 125 C (``[model.ota1]``): 79 dB,
2 MHz with the real load, gm3 = 1.8 gm1, 1 V/us, and noise that gives 6 uVrms from
10 Hz to 1 kHz with 0.4e-10 V2 of sampled white noise in band over three times
(pi/2) beta fu. The same figures are used at every temperature until the extracted OTA
gives its own per point. The second OTA's figures are assumed, since its noise is
first-order shaped. The comparator is ideal, and the resistance of the DAC switches in
phase 2 is not modelled, because the settle bench on the extracted integrator measures
both.

SNDR
----

The record is 2^16 periods. Each tone is moved to the nearest odd FFT bin, so it
completes a whole number of periods coprime with the record: 113.28 Hz, 332.03 Hz and
910.16 Hz for the 110 Hz, 330 Hz and 910 Hz of the record. The amplitude is half of full
scale (-6 dBFS, 0.3 V peak differential).

The window is Kaiser with beta = 20. Its main lobe spans 6.44 bins to each side and its
sidelobes lie near -190 dB, so the shaped noise far out of band cannot leak into the
band. The signal is the sum of the bins within 7 bins of the tone. Noise and distortion
are the mean of every other band bin from bin 7 up to fs / (2 OSR), times the band's
whole width in bins. The noise under the tone and near DC is therefore counted at the
band's mean density instead of being left out, which reads lower than
summing only the counted bins (0.37 dB for the 235 counted of 256). A spectrum test holds the measure against a sine in
white noise of known power to 0.5 dB.

.. list-table:: SNDR at -6 dBFS (``make model``, ``build/model/sndr.csv``)
   :header-rows: 1

   * - Case
     - 113 Hz
     - 332 Hz
     - 910 Hz
   * - ideal loop
     - 85.17
     - 83.97
     - 85.97
   * - every effect, tt, 27 C
     - 83.08
     - 80.06
     - 83.81
   * - every effect, tt, 125 C
     - 82.39
     - 81.16
     - 82.00
   * - every effect, ss, -40 C
     - 83.49
     - 80.95
     - 82.26

The spectra are ``build/model/spectrum_ideal_*.png`` and ``spectrum_CORNER_TEMP.png`` (the
worst tone of each point). One record with every effect on takes 0.16 s on this machine
(best of three, ``model.md`` of ``make model``), against a target of 2 s. The worst tone
moves between points because the 1-bit loop is chaotic, and the plan's 0.7 dB of margin
at 125 C is near the spread between tones.

The ideal loop against the formula
----------------------------------

The formula SQNR = 6.02N + 1.76 - 10 log(pi^(2L)/(2L+1)) + (2L+1) 10 log(OSR) takes the
quantizer error as white with the power step^2/12 and a full-scale sine of amplitude
2^(N-1) step. For N = 1 that sine is twice the DAC level, which costs 6.02 dB. In the
loop, v = y2/(c1 c2) + e holds exactly, and with that gain the noise transfer function
is exactly (1 - 1/z)^2. The error e is larger than step^2/12, because y2/(c1 c2)
reaches about 4 Vref. The allowance is therefore

::

    allowance = 6.02 dB + 10 log(mean(e^2) / (step^2 / 12)),  step = 2 Vref

taken from the same run. It is 8.2 dB at -6 dBFS and 6.5 dB to 7.2 dB at -40 dBFS to
-10 dBFS. What is left after the allowance measures how far e is from white.

.. list-table:: Ideal loop against the formula (``build/model/formula.csv``)
   :header-rows: 1

   * - Figure
     - Model
     - Formula
     - Held to
   * - slope against OSR, 16 to 128, mean of three tones
     - 15.10 dB per doubling
     - 15.05 dB
     - 0.5 dB
   * - slope against input level, -40 to -6 dBFS
     - 0.976 dB/dB
     - 1
     - 0.05
   * - mean level against the formula less the allowance
     - -0.74 dB
     - 0
     - 1 dB
   * - worst single point against the formula less the allowance
     - -2.65 dB (910 Hz, -40 dBFS)
     - 0
     - 2.5 dB, missed
   * - each tone at -6 dBFS (finding R2)
     - 85.17, 83.97, 85.97 dB
     - 85 dB
     - 1 dB, missed at 332 Hz

``build/model/formula.png`` shows both sweeps with the formula less its allowance. Two
cases miss. At 332 Hz the ideal loop gives 83.97 dB at -6 dBFS, and at -40 dBFS the
910 Hz tone lies 2.65 dB under its prediction, where a small input leaves the 1-bit
loop's error tonal. Both are kept as failing tests and listed in ``signoff/pending``.

Swing
-----

The largest states are checked against the output range of the first OTA at ss,
1.14 V and 125 C (finding R3), with every effect on except the range itself, so that
clipping cannot hide them. The range comes from the OTA sizing's headroom check, which
writes for each point the output levels at which M5 and M6 still keep their saturation
voltage plus the 50 mV of the headroom rule (``out_low`` and ``out_high`` of
``[[sizing.ota1.points]]``). At ss, 125 C M6 sets the upper edge at 0.943 V, so the
range is 0.686 V differential, the narrowest of the 15 points.

Two levels are judged: the record's -6 dBFS and the largest input of the pin table,
-3 dBFS or 0.42 V peak differential (``largest_dbfs`` of ``[pins.input]``). A 1-bit
loop cannot follow an input near its own reference, so the specified input range ends
there. The sweep runs on to full scale in 0.5 dB steps to show where the states stop
fitting.

.. list-table:: Largest states at ss, 125 C against 0.686 V (``build/model/swing.csv``)
   :header-rows: 1

   * - Input
     - y1 (V)
     - y2 (V)
     - Judged
   * - -6 dBFS
     - 0.408 to 0.411
     - 0.308 to 0.316
     - yes
   * - -3 dBFS
     - 0.468 to 0.469
     - 0.441 to 0.461
     - yes
   * - 0 dBFS
     - 0.698 to 0.770
     - 3.21 to 11.55
     - no

At -6 dBFS the states are 0.68 Vref and 0.52 Vref, as the plan expected. At -3 dBFS the
largest state (y1 at 332 Hz) keeps 0.216 V to the range. At full scale y2 grows to
volts, and the states fit up to -1.5 dBFS (``build/model/swing.png``).

Overload recovery
-----------------

Between -3 dBFS and 1.2 times full scale (0.72 V peak differential) the pin table lets
the integrators clip, but the loop must be back in its normal states within 16 periods
after the input falls back to -6 dBFS (``overload`` and ``recovery_periods`` of
``[pins.input]``). The check (``douse.model.overload``, ``[model.overload]``) holds a DC
input of 0.8, 1.0 and 1.2 times full scale, of either sign, for 2000 periods, and then
applies each of the record's three tones at -6 dBFS from phase zero for a watch of
2048 periods. It runs the plain loop and the Cg loop with the allocation's g
(4.041e-4) with every effect on at each of the 15 points of the headroom check, and
clips both states at that point's output range, the first OTA's as in the swing check.
The second OTA's own range is 0.02 V to 0.04 V wider at every point (0.712 V at ss,
125 C), which the check does not use. The figure of a loop and level is the worst over
the points, the two signs and the three tones. The noise streams start from
the record's seed in every run.

We call the states normal when the magnitudes of y1 and y2 both lie within the envelope
of the same loop at the same point run on the same tone from rest, widened by 10 %. The
envelope is the largest magnitude of each state in that reference run over the whole
record of 2^16 periods. The recovery is the number of periods from the fall of the input
to the first period from which every later state of the watch is normal. A recovery of
13 periods thus means that the states are normal at the 13th period after the fall and
at every period after it. At least 1024 normal periods must end the watch, so a loop
whose states are still outside the envelope late in the watch has not recovered, and the
check fails it without a figure. The margin covers the peaks of the chaotic loop itself.
Once 64 periods had passed since the fall, the states of 8 of the 540 watches still
passed their envelope, by at most 3.0 %, and over the last 1024 periods they reached at
most 1.03 times it. Without the margin such a late peak would count as a recovery
hundreds of periods long.

.. list-table:: Recovery after 2000 periods of overload (``make model``, ``build/model/overload.csv``)
   :header-rows: 1

   * - Loop
     - Level (of full scale)
     - Worst recovery (periods)
     - At
     - At ss, 125 C (periods)
   * - plain
     - 0.8
     - 0
     - every point
     - 0
   * - plain
     - 1.0
     - 26
     - sf, -40 C (0.918 V)
     - 8
   * - plain
     - 1.2
     - 25
     - tt, -40 C (0.899 V)
     - 13
   * - Cg
     - 0.8
     - 0
     - every point
     - 0
   * - Cg
     - 1.0
     - 17
     - ss, 27 C (0.745 V)
     - 11
   * - Cg
     - 1.2
     - 25
     - tt, -40 C (0.899 V)
     - 13

At 0.8 of full scale nothing clips (y2 reaches 0.672 V at ss, 125 C, 98 % of the
range), and the states are normal when the input falls. At 1.0 and 1.2 y2 sits at the
range when the input falls, and y1 as well at 1.2. Both integrators must then unwind,
and the ringing that follows lasts longer the wider the range. With ideal integrators
and only the clipping, both loops return from 1.2 times full scale within 11 periods at
0.581 V, 13 at 0.686 V, 16 at 0.745 V and 23 to 25 at 0.9 V to 0.995 V. The plan's
12 periods held for the 0.581 V range of the scratch sizing. The sized first OTA's range
is wider at every other point, where the loops need up to 26 periods, so both loops miss
the 16 periods at 1.0 and 1.2 times full scale. The case is a failing test
(``tests/test_model_overload.py``, ``test_loop_returns_within_the_pin_table_limit``) and
a row of ``signoff/pending`` (``douse:model:overload-recovery``).

Second simulations
------------------

The kT/C part of the loop is compared with 4kT/(Cs OSR). With Cs1 = 0.1 pF, so that
kT/C dominates quantization, the in-band noise of the ktc-only loop less that of the
ideal loop, over three tones and four seeds, is held to the hand value within 15 %.

The settling of one integration phase is compared with an ngspice transient of an
ideal-OTA integrator (``benches/ideal_integrator.spice``, ``douse.model.settling_check``).
The OTA there is a tanh transconductor into a capacitor with the same gain, unity-gain
frequency, slew rate and zero as the model's. The switches are ideal and Cs = 4 pF,
Ci = 16 pF, Cp = 0.5 pF. The error at 1.913 us into phase 2 is taken against the final
value of the same run with a phase ten times longer.

.. list-table:: Settling error at the end of phase 2 (``tests/test_model_settling_spice.py``)
   :header-rows: 1

   * - Case
     - Model (V)
     - ngspice (V)
     - Ratio
     - Held to
   * - linear, 0.8 MHz, gm1/gm3 = 0.55, +12.5 mV
     - 4.585e-5
     - 4.582e-5
     - 1.0007
     - 1.02
   * - linear, 0.6 MHz, no zero, -12.5 mV
     - -4.491e-5
     - -4.488e-5
     - 1.0006
     - 1.02
   * - slewing, 0.8 MHz, gm1/gm3 = 0.55, -0.6 V
     - -2.552e-3
     - -3.115e-3
     - 0.819
     - e/2
   * - slewing, 0.6 MHz, no zero, -0.6 V
     - -2.625e-3
     - -3.461e-3
     - 0.759
     - e/2
   * - slewing, 1.5 MHz, gm1/gm3 = 0.55, +0.3 V
     - 1.241e-5
     - 1.506e-5
     - 0.824
     - e/2

Where the step is small the two are the same one-pole loop and agree to 0.07 %. Where
it slews, the model's hard slew limit leaves 18 % to 24 % less error than the tanh,
which leaves slewing gradually. Without the zero, the tanh's error after a long slew is
exactly e/2 times the hard limit's, which sets that tolerance. A MOS input pair
saturates more abruptly than a tanh, so a real OTA should lie between the two. A doubled
unity-gain frequency moves the ratio by a factor of 59 or more, and reading the output
at the end of the wrong phase by a factor of 230 or more, so both are caught.

Finding R7's case is held as well. An OTA of exactly 60 dB with ample bandwidth has a
static error of 0.13 % against the ideal packet, yet settles against its own final value
well within 1.95 us, and the loop with it keeps 80 dB at all three tones.

2-1-1 cascade
-------------

The cascade mode (``douse.model.cascade``, ``[model.cascade]``) follows the thesis's
2-1-1 cascade with the gains of its table 3.3. A second-order 1-bit stage
(Ga1 = Gb1 = 0.5) is followed by a first-order 1-bit stage (Ga2 = 1) and a first-order
3-bit stage (Ga3 = 0.5). The text we have of the thesis (section 3.1, figure 3.1) does
not show how the inter-stage coefficients enter the later stages, so the connection is
ours. Stage 2 takes w2 = a1 x2 - b1 y1 and stage 3 takes w3 = a2 x3 - b2 y2, with
a1 = 0.5, b1 = 0, a2 = 1 and b2 = 0.5. With b2 added instead, stage 3's input reaches
1.9 of full scale at -6 dBFS and its quantizer overloads.

The noise-cancellation logic is h1 = 2/z^3 - 1/z^4, h2 = 4 D^2 (1/z + 1/z^2) and
h3 = 8 D^3 with D = 1 - 1/z, so that the output is U/z^4 + 8 D^4 E3. A mismatch of the
analog a1 to a1 (1 + delta), with the digital logic at a1, adds
-delta (2 - 1/z) D^2 E1 / z^3, which in band is the leak of equation 3.3. Both
identities are held sample by sample in the tests. The record is 2^18 samples, because
at 2^16 the ideal SNDR at OSR 64 moves by 0.9 dB rms between runs of nearby mismatch,
as the D^4-shaped noise sits in the top bins of the band.

Equation 3.3 gives the leaked power delta^2 step^2 pi^4 / (60 OSR^5), which takes E1 as
white with step^2/12. Table 3.2 follows from it with a full-scale sine of power step^2/8
and a 104 dB ideal SQNR, and a test reproduces the table to its printed digits. The
simulated E1 has 0.549 of power for outputs of +-1, 1.65 times step^2/12.

.. list-table:: Mismatch of a1 that costs 1 dB at -6 dBFS (``build/model/cascade.csv``)
   :header-rows: 1

   * - OSR
     - Ideal (dB)
     - Simulated (%)
     - Equation 3.3, measured E1 (%)
     - Equation 3.3, step^2/12 (%)
     - Table 3.2 (%)
   * - 16
     - 72.43
     - 0.963
     - 1.35
     - 1.73
     - 0.09
   * - 24
     - 88.07
     - 0.565
     - 0.615
     - 0.789
     - 0.25
   * - 32
     - 99.86
     - 0.274
     - 0.325
     - 0.417
     - 0.52
   * - 48
     - 115.38
     - 0.147
     - 0.150
     - 0.192
     - 1.42
   * - 64
     - 126.49
     - 0.0872
     - 0.0856
     - 0.110
     - 2.92

``build/model/cascade.png`` shows the loss against the mismatch at each OSR, with
equation 3.3 for both powers of E1. Table 3.2 holds the ideal SQNR at 104 dB at every
OSR, so there the tolerated mismatch grows with the OSR as the leak falls by 15 dB per
doubling. Our cascade's ideal SQNR rises by about 27 dB per doubling, faster than the
leak falls, so the tolerated mismatch shrinks instead. Against equation 3.3 with the
measured E1 power the simulated point lies within 25 % at OSR 24 to 64. At OSR 16 it is
29 % low, which is kept as a failing test and a row of ``signoff/pending``. E1 is not
white (its in-band density is 1.2 to 1.26 times its mean), and stage 3's noise moves by
about 10 % between runs of nearby mismatch there. The largest states over the runs at -6 dBFS are
1.37, 1.05, 1.53 and 0.57 of full scale (``model.md``), against the thesis's table 3.4
(1.4, 1.625, 1.5 and 0.5, its largest swings). With the record's tone the last
integrator stays at 0.65 of full scale at -2.5 dBFS but runs away to 2.05 at -2 dBFS,
so the record refuses amplitudes above -2.5 dBFS.
