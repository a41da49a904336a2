Design review
=============

The plan of dsm2 was reviewed before any design work by reviewers who saw only the
requirements and the plan. Each finding below is a failing case worked through the
plan, with its severity, the fix taken into the plan, and the test or run that covers
it. Where the part is not built yet, the covering test is named as planned and the
part stands in ``signoff/pending`` under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The switched-capacitor common-mode sense drives the M4 gates with no
       inversion, so the loop gain is about +A1 A2 and the outputs latch to a rail.
     - high
     - The output loop drives the M6 gates (one inversion). The first stage has its
       own loop, holding the M3 drains at the gate-source voltage of an M5 replica, on
       M7 since the review of the common-mode feedback (on M4 in the plan). Bench-only
       replicas keep the same connection and sign.
     - The sign test of the sympy model (tests/test_ota_polezero.py) finds the output
       loop on M6 and the first-stage loops on M7 and on M4 restoring and the output
       sense on M4 latching, for two parameter sets, and ``make ota`` refuses a sizing
       whose loops on M6 and M7 do not restore. The bench ota_startup runs the
       switched-capacitor loops of ``dsm2_ota1`` from a power-up at all 15 points on the
       schematic (rows ota1_startup_out and ota1_startup_o1): both common modes lie
       within 16.7 mV of their targets after 20 periods and settle within 20 mV in at
       most 10.0 periods (``signoff run signoff/dsm2.toml --only spec``). Planned:
       common-mode probe in ota_loop (row int1_cm_phase_margin) and the same rows after
       extraction (``douse:cell:dsm2_ota1``).
   * - R2
     - The ideal loop gives 85.2 dB at -6 dBFS, not 90 dB, and the OTA white noise
       sampled at the end of phase 2 was left out, so the budget reaches 79.5 dB to
       80.4 dB at 125 C.
     - high
     - Quantization is taken from the loop at its worst tone, the sampled noise uses
       the pole-zero model's noise bandwidth, and Cs1 = 4 pF with Ci1 = 16 pF. The sndr
       bench judges three fixed coherent tones.
     - tests/test_model_loop.py holds the ideal loop at three tones (83.97 dB at
       332 Hz misses, ``douse:model:ideal-332hz``). The noise allocation sums every
       contributor at 125 C with the sampled noise over the pole-zero noise bandwidth,
       and tests/test_budget_build.py holds its chosen point at 81.5 dB or more at each
       of the three tones. Planned: the row sndr (``dsm2:spec:sndr``).
   * - R3
     - With c1 = c2 = 0.5 the first integrator swings to 0.82 V differential at
       -6 dBFS and leaves M6 0.13 V at ss and 1.14 V.
     - high
     - c1 = 0.25 with one capacitor for sampling and DAC, c2 = 0.5 and b2 = 0.25, which
       keeps the noise transfer function and the ideal SNDR.
     - The swing check of the behavioural loop (tests/test_model_swing.py) passes at
       -6 dBFS and at -3 dBFS, the largest input of the pin table (finding D1), against
       the range at ss, 1.14 V, 125 C. The range is the one the OTA sizing's headroom
       check writes for each point into the sizing record (tests/test_model_swing.py
       reads it, tests/test_ota_sizing.py holds it to M5's and M6's saturation
       voltages).
   * - R4
     - A delay line of minimum-length logic PMOS leaks 21 uA to 36 uA at 1.26 V and
       125 C, which breaks supply_current.
     - high
     - Every PMOS that sits off with its gate at its source is at least 1 um long or
       stacked, and the current budget has a leakage line.
     - The netlist writer refuses a shorter off PMOS (tests/test_comparator.py,
       tests/test_clocks.py), and the comparator and clocks benches print their static
       current. On the extracted clock generator (every PMOS 1 um long or longer) the
       static current is 0.29 uA at ff and 0.78 uA at fs at 125 C, against the 21 uA
       to 36 uA of the failing case (``signoff sim signoff/dsm2.toml clocks``,
       doc/clocks.rst). Planned: supply_current at ff and fs at 125 C
       (``douse:cell:dsm2``).
   * - R5
     - With Cc returned to the source of M3 the closed-loop pole is
       beta wu / (1 + beta gm1/gm3), and at 1.5 MHz a slewing model needs 1.97 us to
       settle to 0.1 %.
     - high
     - The settling budget uses that pole, and the sizing holds 1.8 MHz to 2 MHz at
       125 C or raises gm3 above gm1 with its noise budgeted.
     - The behavioural loop settles at that pole (tests/test_model_loop.py and the
       ngspice comparison in tests/test_model_settling_spice.py), and the noise
       allocation sizes gm1, gm3 and the slew current for it
       (tests/test_budget_integrator.py holds the design's pole to that expression).
       The pole-zero model reduces to that pole where the parasitics vanish, at two
       feedback factors (tests/test_ota_polezero.py), and gives 0.66 MHz to 0.68 MHz at
       125 C for the sized first OTA against the 0.63 MHz allocated. Planned: settle
       bench at 125 C (``douse:cell:dsm2_int1``).
   * - R6
     - A 2/0.35 and 4/0.35 transmission gate has 292 kOhm at 0.55 V at ss, -40 C,
       1.14 V, so sampling on Cs1 leaves a residue of millivolts that no row sees.
     - medium
     - The behavioural loop settles each sampling switch with its resistance from the
       gm/ID tables, and the row int1_sampling_residue holds the residue at 10 uV.
     - The behavioural loop settles each sampling gate with its resistance from the
       tables (tests/test_model_loop.py). Planned: settle bench and row sndr at ss,
       -40 C, 1.14 V (``dsm2:spec:int1_sampling_residue``).
   * - R7
     - Against the ideal packet an OTA of exactly 60 dB never enters the 0.1 % band,
       and against its own final value a settling time of 1.93 us passes although
       phase 2 ends at 1.913 us.
     - medium
     - t_settle_us is taken against a run with a phase ten times longer, and the row
       int1_end_error takes the error at the end of phase 2 with 40 ns of non-overlap.
     - A behavioural OTA of exactly 60 dB with ample bandwidth passes the settling
       time and keeps 80 dB (tests/test_model_loop.py). Planned: settle bench at ss,
       -40 C, 1.14 V (``dsm2:spec:int1_end_error``).
   * - R8
     - The phase at the first unity crossing hardly depends on Cc, so Cc/4 may still
       pass, and a peaking non-dominant pair can cross unity again above gm3/Cc.
     - medium
     - ota_loop finds every unity crossing in both phases and prints the smallest
       margin. The pole-zero model predicts the Cc/4 margin first, and a fault that
       still passes stays listed as a miss.
     - The pole-zero model finds every unity crossing in both phases and reports the
       smallest margin (tests/test_ota_polezero.py holds two crossings in both orders).
       With Cc/4 and the common-mode feedback's load it predicts 53.1 deg integrating at
       the worst point of the sized first OTA (``make ota``). ota_ac takes the least
       margin over every unity crossing of the open OTA at all 15 points (97.9 deg at
       the least). pz_compare is built and runs at all 15 points, but ngspice's ``.pz``
       gives up at every one (``douse:proof:pz-compare``), and the fit of the cores' AC
       response stands in at tt, 27 C (tests/test_ota_spice.py). Planned: ota_loop and
       the Cc/4 fault (``douse:fault:cc-quarter``).
   * - R9
     - About 225 bench runs at 20 s each do not fit the 60 minutes of CI on two cores.
     - medium
     - A run averages under 10 s: one model load a run, a shared operating point,
       one transient for each offset sample, the loop in numpy, Monte Carlo at tt only.
     - CI prints the time of each stage. The offset bench finds its flip point in one
       transient per sample.
   * - R10
     - An lvt inverter takes 88 ps at ff, -40 C and 174 ps at ss, 125 C, so the
       shortest and longest non-overlap lie at those points, not at the diagonal
       corners.
     - low
     - The clocks bench prints the non-overlap at all 15 points against
       clock_nonoverlap.
     - The clocks bench runs at all 15 points on the extracted clock generator in
       every sign-off (row clock_nonoverlap). The shortest gap is 9.07 ns at ff,
       -40 C as the finding expects, but the longest is 21.90 ns at ss, -40 C, with
       ss, 125 C at 21.55 ns, so a bench at the finding's two points would still have
       missed the longest case by 0.35 ns (doc/clocks.rst).

Second review
-------------

A second reading of the plan and the specification raised two cases. Both held for
the plan. The first was checked with ngspice operating points of single devices on the
kit models (a diode-connected 40/1 um pfet_01v8_lvt at 0.5 uA, and an off transmission
gate of nfet_01v8_lvt 2/0.35 um and pfet_01v8_lvt 4/0.35 um). The second follows from
the rows as written, and needs the whole modulator to show in simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ff, 125 C, 1.26 V the input devices are so leaky that a replica diode of
       40/1 um at 0.5 uA has Vsg = 90 mV, so VCMI sits at 1.17 V (0.85 V at tt). When a
       Cs1 plate steps at -6 dBFS the summing node can overshoot to about 1.35 V, and
       the off VCMI transmission gate then passes 2.9 uA (0.69 uA with no overshoot),
       which takes about a third of the 1.8 pC packet in 0.2 us. Both settling rows
       compare with a longer run that loses the same charge, so they pass.
     - high
     - The VCMI replica must limit VCMI at fast, hot corners to what M1 and M2 need
       (about 0.7 V, where the same gate passes 4 nA at a 1.0 V peak), and
       int1_end_error must also count charge lost against the ideal packet, corrected
       for finite gain.
     - Planned: settle bench at ff, 125 C, 1.26 V with the packet check
       (``douse:int1:vcmi-limit``).
   * - S2
     - With the bias generator, VCMI replica, second OTA or comparator dead at ss,
       -40 C, 1.14 V, DOUT is stuck and every row still passes: the supply bench only
       averages current, the integrator rows test the first integrator alone, the
       offset runs and the 1024-cycle transient are at tt, and SNDR comes from the
       behavioural loop.
     - high
     - The supply bench checks DOUT and both integrators' samples against the loop
       equations over its 8 periods at all 15 points, and prints no current figure on
       a mismatch, so that supply_current fails.
     - Planned: supply bench (``douse:supply:converting``).

Review of the NTF-zero change
-----------------------------

The plan added an optional capacitor Cg from the second integrator's output into the
first (coefficient g near 4e-4), because the plain loop's worst tone at -6 dBFS lies
well under its typical figure. The change was reviewed once by a reviewer who saw only
the requirements and the plan. The noise allocation chose the Cg loop, so each finding
below has a part in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Cg wired straight gives +g, and the loop then reaches 78.8 dB to 81.0 dB at the
       three tones before thermal noise, while the sndr row passes because the
       behavioural loop takes g from the specification and LVS passes because layout
       and schematic come from one netlist writer.
     - high
     - A short bench on the extracted first integrator measures g from two y1 slopes
       with Cg driven at +0.3 V and -0.3 V (sign, and value within 30 %), the sndr loop
       takes the measured g, and a fault that uncrosses Cg must fail that bench.
     - tests/test_budget_loops.py shows the loss with g of the wrong sign (79.66 dB to
       80.72 dB, 7.8 dB under the right sign). Planned: the g bench and its fault, with
       the first integrator (``douse:int1:g-bench``, ``douse:fault:cg-uncrossed``).
   * - C2
     - A closed 1-bit loop is chaotic, so with c1 off by 0.1 % the model's bit stream
       parts from the transistor-level one within 88 to 248 cycles, and y1 then differs
       by about 40 % of its swing against the 5 % allowed.
     - high
     - The 1024-cycle proof replays the transistor-level bit stream into the model,
       with capacitor ratios from extraction and one fitted OTA offset, and prints the
       free-running comparison without judging it.
     - Planned: the tran1024 proof (``douse:proof:tran1024``).
   * - C3
     - The plan took the plain loop at 83.5 dB and the Cg loop at 87.0 dB from
       different runs, which hid 2 dB of margin.
     - medium
     - Both quantization shares come from one run set, the sndr bench's tones, record
       length and window.
     - The noise allocation runs both loops from one sweep of the ideal loop (three
       tones, 2^16 periods, seed 7, Kaiser window), and tests/test_budget_build.py
       checks that both trade curves come from it.
   * - C4
     - Without a zero at DC the Cg loop reads slow inputs low, by 1.3e-4 to 5.4e-4 Vref
       from 0.3 to 0.8 Vref, a gain error near 0.05 %.
     - low
     - The datasheet states it and a DC-ramp test of the behavioural model holds it.
     - tests/test_budget_loops.py runs DC levels from 0.3 to 0.8 Vref over 2^17
       periods. At g = 5e-4 and 0.8 Vref the error is -5.418e-4 Vref, 1.8e-6 past the
       stated 5.4e-4 (``douse:budget:dc-error``). The plain loop stays within 1.3e-5.
       Planned: the datasheet line (``douse:views:datasheet``).

Review of the noise allocation
------------------------------

The noise allocation replaced the plan's capacitors, OTA figures and current budget with
its chosen point. The changed plan was reviewed once by a reviewer who saw only the
requirements and the changed plan, and who checked device figures with scratch ngspice
runs on the kit models. The allocation's first chosen point had Cs1 = 1.65 pF and
10.8 uA in all. After the fixes below it has Cs1 = 2.18 pF, 14.6 uA in all and predicts
81.65 dB at the worst tone at 125 C (``doc/budget.rst``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The white density and the loads' flicker were understated at 125 C. With .noise of
       the drawn devices the first OTA's input-referred white density was 100 nV/rtHz,
       not 68.9, and four 4/4 um loads in series added 0.62e-10 V2 to 0.71e-10 V2 of
       flicker, not 0.17e-10, so the worst tone fell to 79.9 dB against the 80 dB row.
       The white noise of the loads came from a fixed 1.7 dB of the scratch sizing, and
       the stack's flicker was scaled as if it were in strong inversion.
     - high
     - The white density and flicker of M4 and M7 come from ngspice .noise of the drawn
       groups at every corner at 125 C, scaled with their current at the drawn density,
       and the loads' flicker counts against the first integrator's noise. M4 became
       sixteen 4/4 um devices in series (3.1 uS at 0.78 uA), and the allocation was run
       again.
     - tests/test_budget_loads.py compares the .noise of single devices with the gm/ID
       tables, and tests/test_budget_integrator.py holds kT/C, the sampled noise and the
       loads' flicker to the asked noise. The ota_noise bench will measure the OTA
       (``douse:cell:dsm2_ota1``).
   * - A2
     - The noise bandwidth took the non-dominant pole at twice the unity-gain frequency,
       the least the targets allow. At five times it is 48 % more, which alone drops the
       chosen point to 81.1 dB.
     - medium
     - The second stage is sized for at least twice, and the noise bandwidth is taken at
       four times, the most the OTA sizing may place the non-dominant poles, which the
       targets state.
     - tests/test_budget_integrator.py holds the design's noise bandwidth to its pole,
       zero and the upper non-dominant pole. The pole-zero model of the sized first OTA
       puts its pair near 18 MHz at 125 C, far above four times the unity-gain
       frequency, and gives 3.9 MHz to 4.3 MHz of noise bandwidth against the 1.92 MHz
       booked (``douse:ota:noise-bandwidth``). Planned: ota_noise
       (``douse:cell:dsm2_ota1``).
   * - A3
     - The plan still gave Cg = 6.4 fF and an 8 fF unit, which with the new Ci1 would give
       g = 1.2e-3 and 78.9 dB in all.
     - low
     - doc/budget.rst and the ``[allocation]`` record give the drawn Cg and its g.
     - tests/test_budget_build.py holds the chosen g between 3e-4 and 6e-4 and equal to
       Cg / Ci1.
   * - A4
     - The capacitor arrays and the reference charge were counted for one half of the
       fully differential block only.
     - low
     - The unit table gives both halves (466 units, 24.8 pF) and the reference charge
       line is 2 fs (Cs1 + Cdac2) Vref.
     - tests/test_budget_parts.py checks the reference line by hand.
   * - A5
     - The plan stated a ceiling of 86.0 dB for the Cg loop where its own quantization and
       allowance gave 86.7 dB, because the trade took one g and the chosen point another.
     - low
     - The Cg loop is booked at the most quantization over 0.8 to 1.2 times its g, each
       tone at its own most, because the drawn Cg is known to 10 % to 20 % only, and the
       ceiling follows from that (85.5 dB).
     - tests/test_budget_build.py checks the band in both row orders and refuses a sweep
       without every gain of the band.

Review of the OTA sizing
------------------------

The OTA sizing fixed the bias scheme the bias cell must build (the tail 0.25 V above an
M5 replica's gate-source voltage, cascode sources in the middle of their room), put the
input pair's body at VDD and each PMOS cascode in a well of its own, chose M5's width for
the most room, and drew the NMOS load 8 um wide per device. The plan with that change was
reviewed once by a reviewer who got only the requirements and the changed plan. It built
the sized first OTA in ngspice with ideal bias loops and continuous-time common-mode
stand-ins, reproduced the sizing's headroom (M1 +13 mV and M2 +9 mV at fs, 125 C), DC gain
(67.8 dB to 73.1 dB) and margins (at least 100.9 deg integrating and 104.9 deg holding, one
crossing each), and found no fault in the output range, M0 and M6 headroom, the M2 gate
clamp, VCMI's range, settling to 0.1 % (0.94 us to 1.60 us), the common-mode loops (89 deg
to 98 deg) or the OTA noise (3.7 uVrms to 3.9 uVrms). It reported four faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - While holding, the loop gain above gm3/Cc levels off near -8 dB and the
       non-dominant pair peaks at -0.4 dB to -2.5 dB (gain margin 1.3 dB at sf, 27 C).
       80 fF more at the M3 sources gives a second unity crossing at 35.6 deg, under the
       45 deg of int1_hold_phase_margin. Our pole-zero model puts the same peak about
       2 dB lower than ngspice does, so it overstates the gain margin.
     - medium
     - Not built yet. The reviewer damped it with about 50 fF from each first-stage
       output to ground (a single crossing and 5.6 dB to 7.8 dB of gain margin in its
       worst case); a series resistor in Cc made it worse. That fix, a limit on the
       peak in ota_loop and the model's missing parasitics wait for the integrator and
       its bench, where the real hold load (switch, Cs2 and parasitics) exists.
     - tests/test_ota_spice.py compares the model's open-loop peak with ngspice
       (misses by 2.1 dB, ``douse:ota:model-peak``). Planned: ota_loop in both phases
       (``douse:ota:hold-peaking``).
   * - E2
     - M1 and M2 share 0.25 V and keep about 0.125 V each at 125 C, over the kit model's
       saturation voltage plus 50 mV but under 4kT/q plus 50 mV. In phase 2 the summing
       node sits 13 mV to 21 mV under VCMI, and the DC gain falls 1.1 dB to 1.4 dB per
       10 mV of that (60 dB at about 62 mV).
     - medium
     - No fix at the OTA yet. A pair drop that rises to 0.30 V at 125 C would put VCMI
       over 0.7 V at fs, 125 C, and a wider M5 would take the NMOS side's 13.8 mV at
       sf, 125 C. The headroom check keeps the specification's rule (saturation voltage
       plus 50 mV).
     - ``douse:ota:weak-saturation``. Planned: ota_ac at 125 C on the extracted OTA
       (``dsm2:spec:ota1_dc_gain``).
   * - E3
     - Reference branches at 1:1 for the tail, M7 and the M5 replica add 5.7 uA, so the
       block would draw 23 uA to 26 uA against the plan's 19 uA (still under 30 uA).
     - low
     - The bias cell scales its references, about 1:4, to stay within the budget's
       2.70 uA line.
     - ``douse:cell:dsm2_bias``, then the supply row (``dsm2:spec:supply_current``).
   * - E4
     - With Cc divided by four ngspice gives 74.3 deg to 86.9 deg integrating, where the
       model predicts 90.2 deg at the worst point.
     - low
     - The fault is expected to pass either way and stands as a miss when added. The
       model's margins are to be compared with ota_loop before the fault is written.
     - ``douse:fault:cc-quarter``. Planned: ota_loop at Cc and Cc/4.


Review of the common-mode feedback
----------------------------------

The switched-capacitor common-mode feedback moved the first-stage loop from M4 to M7,
because a switched-capacitor loop cannot slew the 20 pF of M4's gates at power-up, and
gave M4 a fixed bias from its replica. The benches were to reach their operating point
with continuous-time copies of the loops. The plan with that change was reviewed once by a
reviewer who got only the requirements and the changed plan. It rebuilt the OTA in ngspice
with transmission-gate loops and replicas, found that both loops restore and start up
within about 15 mV at eight points, that M7 has the range to hold the first stage at ss,
-40 C, that the integration-phase margin is 96 deg to 106 deg, and that the loops add no
differential noise of note (3.66 uVrms to 4.13 uVrms in its model). It reported four
faults (F1 to F4). F5 was found later by running the loops of ``dsm2_ota2``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A continuous-time copy of gain 100 that drives a control port while the sense
       capacitors stay in place closes a common-mode loop above unity through those
       capacitors (25.5 dB to 37.7 dB for the first stage, flat at -180 deg above
       100 MHz), and a transient of it drives the M7 gates to -20 V.
     - high
     - The copies have a gain of 1, the relation a settled switched-capacitor loop
       holds, and the benches judge differential figures only. The common-mode margin
       is left to ota_loop on the clocked loops.
     - ota_ac and ota_noise at the 15 points (``benches/ota_ac.sp`` says why the gain
       is 1). Planned: int1_cm_phase_margin in ota_loop.
   * - F2
     - The switched-capacitor loops have a DC gain of 1, so a 1 % error in the M4 or
       tail current moves the first-stage common mode by 4.2 mV to 5.7 mV and the
       output's by 6.6 mV to 9.4 mV, while a gain-100 copy shows 0.1 mV. Over 40
       mismatch samples at tt, 27 C the output common mode lay from -15.9 mV to
       +37.9 mV and M5's current from 1.76 uA to 3.55 uA.
     - medium
     - With gain-1 copies the benches sit where the real loops settle: at tt, 27 C the
       start-up transient ends within 1.7 mV of them. The mismatch spread is not
       mended. The bias cell must derive the M6 and M7 refresh biases from a replica of
       the whole half circuit.
     - tests/test_benches_ota.py, test_start_up_lands_on_the_continuous_time_operating_point,
       and ota_ac's o1_cm_mv and out_cm_mv at the 15 points (at most 12.2 mV and
       12.0 mV). The mismatch case is listed (``douse:ota:cm-mismatch``), with the bias
       cell's rule (``douse:cell:dsm2_bias``).
   * - F3
     - The first OTA draws 9.54 uA against the plan's 8 uA, and five 1:1 replicas for
       the loops draw 10.48 uA against 4 uA for the bias generator, so the block nears
       the 30 uA row, and quarter-size replicas pass about 16 % sigma of M5's current
       through the gain-1 loops.
     - medium
     - Not mended here. The bias cell must scale its replicas and carry their mismatch
       in the sizing.
     - ``douse:cell:dsm2_bias``, then supply_current (``dsm2:spec:supply_current``).
   * - F4
     - A hold-phase bench with the clocks in phase 2 puts the integration phase's
       142 fF on each first-stage output and shows 10.7 dB of gain margin, where the
       real phase 1 (9 fF) gives about 2 dB at tt, 27 C and 0.7 dB to 3.9 dB at four
       more points. About 100 fF to 130 fF fixed on each first-stage output raised it
       to 10 dB to 12 dB.
     - medium
     - ota_loop must hold the switches in the phase of the row it measures and judge
       margins by every crossing. The first-stage sense capacitors went from 9 fF to
       35 fF (the refresh capacitors from 133 fF to 296 fF for the start-up), so the
       hold phase keeps 35 fF. The model, which overstates the hold-phase gain margin
       (E1), gives 11.8 dB.
     - ``douse:ota:hold-peaking``. Planned: ota_loop in both phases.
   * - F5
     - In dsm2_ota2 an off 2/0.35 um control-side PMOS near VDD outconducts the refresh
       capacitors; at fs, 125 C the output sits 465 mV under VCM.
     - high
     - Control gates 0.42/0.35 um and 0.42/1 um, capacitors 4/8 um and 7/10 um.
     - Row ota2_startup_out, 17.3 mV at worst.

Review of the input range
-------------------------

The third review of the plan found that the pin table allowed an input the loop cannot
convert. The plan now ends the specified input at -3 dBFS and asks for a recovery from
overload instead. The plan records that the change went to one reviewer, whose
findings it does not hold yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The pin table allowed inputs up to full scale, 0.6 V peak differential. A 1-bit
       loop cannot follow an input at its own reference: at full scale the behavioural
       loop drives y1 to 0.70 V to 0.77 V and y2 to 3.2 V to 11.6 V, against the first
       OTA's range of 0.581 V at ss, 1.14 V, 125 C in the scratch sizing (0.686 V in the
       sizing record), and its states fit only up to -2.5 dBFS (-1.5 dBFS against
       0.686 V).
     - medium
     - The specified input ends at -3 dBFS, 0.42 V peak differential (``[pins.input]``
       of the specification). Up to 1.2 times full scale the integrators clip, and the
       loop must return to its normal states within 16 periods after the input falls
       back to -6 dBFS. The plan's numpy loop did so within 12 periods with both states
       clipped at 0.581 V. The datasheet must state the range and the recovery.
     - The swing check judges -3 dBFS: at ss, 125 C the largest state is 0.469 V
       against 0.686 V (tests/test_model_swing.py,
       test_states_at_the_largest_allowed_input_fit_the_range). The overload check
       holds both loops at 0.8, 1.0 and 1.2 times full scale for 2000 periods at each of
       the 15 points, clipped at that point's range (tests/test_model_overload.py, and
       Behavioural loop, Overload recovery). Both return within 13 periods at ss, 125 C, but the wider ranges
       of the other points take the plain loop up to 26 periods (1.0, sf, -40 C) and
       both loops up to 25 (1.2, tt, -40 C), and the Cg loop 17 at 1.0 (ss, 27 C), so
       the check misses (``douse:model:overload-recovery``). Planned: the same case on
       the supply bench's transistor-level run (``douse:cell:dsm2``) and the datasheet
       line (``douse:views:datasheet``).
