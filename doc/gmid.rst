gm/ID tables
============

Every sizing step in Douse reads its transistors from gm/ID tables of the three devices
that dsm2 may use: nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt. The tables are built
from source by ``make gmid`` into ``build/gmid`` and are never committed. The grid lives in
the ``[gmid]`` record of ``specs/dsm2.toml``.

How they are built
------------------

Each process corner is one ngspice run (``douse.gmid.sweep``), so the kit's models are
loaded once per corner, and the five corners run side by side on the available cores,
one thread and one run folder each. The deck holds one transistor of every swept length
and finger width (nf = 1), all sharing one gate source and one set of drain and
body sources. For each temperature it steps the drain and body voltages with ``alter``
and sweeps the gate with one ``dc`` analysis, saving every operating-point quantity of
every device. It then runs one ``noise`` analysis per gate voltage at each drain voltage
with the body at the source, and reads each device's own channel thermal and flicker
contributions from ngspice's per-device noise summary. The source of every device returns
through one 0 V source that a 1 ohm transresistance reads, so the output noise of each
device is its drain-current noise.

The kit's models are binned by length, and at a length on the edge between two bins
ngspice takes the upper one. The bins need not meet there. Those of nfet_03v3_nvt do not
meet at 0.6 um, where a 2 um finger at tt, 27 C, vgs = 0.6 V and vds = 0.3 V carries
102.2 uA at L = 0.59999 um and 86.6 uA at 0.6 um. Over the five corners, the three finger
widths and vgs from 0 to 0.6 V (27 C, vds = 0.3 V) its current falls by 13 % to 78 % at
the edge, the most in weak inversion. We therefore read every device's bin edges from the
lmin and lmax of its model cards in the kit and sweep each edge inside the device's lengths
twice, on the edge and 1e-5 um under it. A length under an edge is then interpolated
within the lower bin, and from the edge on within the upper one, as ngspice would simulate
it. The lvt bins step by less than 2 % at their edges.

.. list-table:: Grid of the worked example
   :header-rows: 1

   * - Axis
     - Points
   * - L, lvt devices
     - 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 um
   * - L, nfet_03v3_nvt
     - 0.5 to 0.9 um in 0.1 um steps (the kit models it up to 0.908 um only)
   * - L, swept under a bin edge as well
     - 0.49999, 0.99999, 1.99999, 3.99999 um (lvt devices), 1.49999 um (pfet_01v8_lvt),
       0.59999 um (nfet_03v3_nvt)
   * - finger width
     - 0.42, 1, 2, 4 um
   * - vgs
     - -0.3 V to 1.275 V in 25 mV steps (below 0 V for the native device)
   * - vds
     - 0, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.26 V
   * - vsb
     - 0, 0.3, 0.6, 0.9, 1.26 V
   * - temperature
     - -40, 27, 125 C
   * - corner
     - tt, ss, ff, sf, fs

Each corner's table is a pandas DataFrame in ``build/gmid/CORNER.pkl`` with 1,071,360 rows.
The 0.42 um finger, the kit's narrowest, is there for the control gates of the second
OTA's common-mode loops (``doc/ota.rst``). The OTA sizing draws amplifier devices at 1 um or
wider (``least_width_um`` in ``[ota]``), so that width serves switches only.
The manifest records the bin edges of each device under ``grid``.
``manifest.json`` is written last and names every file with its row count and SHA-256,
so a folder without it was never finished. A build that fails anywhere removes its own
folder and any older one, so no stale table can be read as a result.

.. list-table:: Columns
   :header-rows: 1

   * - Column
     - Meaning
   * - device, w, l, temp
     - the transistor (one finger of width w) and its temperature
   * - vgs, vds, vsb
     - bias in V, as magnitudes for the PMOS
   * - id, gm, gds, gmb
     - drain current and conductances of the finger
   * - cgg, cgs, cgd, cdd
     - intrinsic capacitances, with cgs = -dQg/dVs and cgd = -dQg/dVd
   * - vth, vdsat
     - threshold and saturation voltage, as magnitudes
   * - sid_white
     - channel thermal noise of the drain current in A^2/Hz
   * - sid_flicker_10, sid_flicker_1k
     - flicker noise of the drain current at 10 Hz and 1 kHz in A^2/Hz

Noise is tabulated with the body at the source and vds above 0, which covers every device
whose noise the budget counts (input pair, loads, tails, second stage) as long as the
input pair's well is tied to its source. Elsewhere the noise columns are empty, and a
lookup that asks for them there fails. A trial build (not committed) that ran the noise at
every body voltage as well took 404 s on two cores, over the five minutes that the plan
gives the tables and the build together, so the noise stops at zero body bias. At a few deep-triode points
of nfet_03v3_nvt the kit's thermal noise comes out negative, so those entries are empty too.

Why single fingers
~~~~~~~~~~~~~~~~~~

Extraction gives every finger as a transistor of its own, and the rows are judged on the
extracted netlists, so the tables hold single fingers and a device of nf fingers is nf
times one finger. One instance of W = nf w with nf fingers is a different device in
ngspice. Without ``wnflag`` ngspice picks the model bin by the whole W, and the kit's
threshold shift reads the whole W as well. At ss, 27 C, vgs = vds = 0.6 V an nfet_01v8_lvt
of 8 fingers of 1/0.35 um carries 47 % more current per finger as one instance than as
single fingers, and 4 fingers of 1/0.35 um as one instance stop ngspice with a fatal model
check. The netlist writer therefore writes a device of nf fingers as nf instances of
W = w and nf = 1, named NAME_0 to NAME_{nf - 1} (XMIN1_0 to XMIN1_3 for the comparator's
input device), so that the schematic holds the device that extraction gives.

Each finger carries its own junction areas and perimeters, as Magic extracts them from our
rows. A strip at an end of the diffusion (0.285 um from gate to edge) belongs to its one
finger, and a strip between two gates (0.28 um) is split between them, half of its area and
half of its perimeter each. A device records which of its end strips it shares with a
neighbour, such as the comparator's input pair between its dummies and the clock
generator's NOR gates. The clock generator's inverters also share their supply strips in
pairs, which the netlist leaves out because a strip at its body's potential carries no
junction charge or current.

Lookup
------

``douse.gmid.table.load(folder)`` checks the manifest and returns the tables. A
transistor is looked up by bias, by current or by gm/ID:

.. code-block:: python

   from douse.gmid.table import load

   tables = load("build/gmid")
   tables.at("nfet_01v8_lvt", "ss", -40, 4.0, 0.8, vgs=0.55, vds=0.3)
   tables.bias("pfet_01v8_lvt", "tt", 27, 4.0, 1.0, current=0.1e-6, vds=0.3)
   tables.lookup("pfet_01v8_lvt", "tt", 27, gm_id=20, l=1.0, vds=0.3)

``lookup`` returns vgs, the current density id/W, the intrinsic gain gm/gds, fT, vdsat,
vth, cgg per um and the noise densities per um at the given gm/ID, on the strong-inversion
side of the gm/ID peak. Along the gate voltage and the drain voltage the tables are
interpolated by monotone cubic (PCHIP) curves, on the logarithm of every quantity that is
positive throughout, and between swept lengths on log L, so never across a bin edge.
Anything outside the tables (device, corner, temperature, finger width, L, any bias, a
gm/ID above the device's peak or below the table) raises ``TableError`` with the range it
does hold.

The charts ``build/gmid/gmid_CORNER.png`` show gm/ID against current density, gm/gds and
fT against gm/ID for every length at 27 C, vds = 0.6 V, vsb = 0 and 4 um fingers.

Accuracy
--------

``tests/test_gmid_accuracy.py`` compares the tables with direct ngspice operating points of
14 sizings (weak to strong inversion and triode, L on and between the tabulated lengths,
every bias off the grid, one to ten fingers, body bias on each NMOS) at tt and sf, -40 C
and 125 C, built as single fingers. It also places a 2 um finger of each device at every
tabulated length and 10 nm under each one above the first, so a single wrong grid length
fails it. A miss is counted as the gate-voltage step that would
move the device as far, and the limit is 4 mV, under which a factor of 2 cannot hide (it is
at least 15 mV even at gm/ID = 44 /V). The worst misses below come from tables built by
``python -m douse gmid specs/dsm2.toml --out build/gmid --jobs 3`` with the bin edges swept,
read by a scratch script (not committed) that repeats the test's comparisons.

.. list-table:: Worst miss against the direct operating point
   :header-rows: 1

   * - Device
     - id
     - gm
     - gm/ID lookup round trip
   * - nfet_01v8_lvt
     - 1.2 mV (-1.8 %)
     - 1.3 mV (-2.0 %)
     - 0.3 mV (id -0.5 %)
   * - pfet_01v8_lvt
     - 1.0 mV (-0.7 %)
     - 0.9 mV (-1.2 %)
     - 0.9 mV (id +0.6 %)
   * - nfet_03v3_nvt
     - 0.9 mV (-0.4 %)
     - 2.5 mV (-0.3 %)
     - 0.6 mV (id -0.7 %)

On a copy of the tables built before the bin edges were swept, the native finger at
0.59 um fails at all four corner and temperature pairs, by up to 112.5 mV (id 22.2 % low
at sf, 125 C), and every other case passes.

With the nfet and pfet tables swapped (the fault ``swapped_gmid_tables``, applied to a copy
by hand at commit 4197ddd) 55 of the 56 lvt cases miss, by 12.8 mV to 619 mV with a median of
159 mV. The one that passes is an nfet in weak inversion at tt, -40 C, where the two devices'
curves cross. A second test runs one transistor alone through ``op``
and ``noise`` and matches every capacitance, vth, vdsat, gmb and noise density of the table
within 0.1 % on the grid and 5 % between gate-voltage points.

Threshold mismatch
------------------

Every figure from here on is from the files that the CI script built at commit ad470c2
on two cores.

The build also fits a Pelgrom coefficient to each device from 100 single transistors at
each of six sizes on the kit's tt mismatch section at 27 C (seed 11), written to
``build/gmid/pelgrom.csv``. Each device sits at a fixed current, so its gate voltage
moves with its own threshold.

.. list-table:: Fitted coefficients, 600 samples each
   :header-rows: 1

   * - Device
     - A (one device)
     - AVT (pair)
     - The kit's own draw
   * - nfet_01v8_lvt
     - 5.31 mV um
     - 7.50 mV um
     - 5.46 mV um
   * - pfet_01v8_lvt
     - 9.24 mV um
     - 13.07 mV um
     - 10.89 mV um
   * - nfet_03v3_nvt
     - 9.12 mV um
     - 12.90 mV um
     - 9.16 mV um at these sizes

The PMOS lands at 0.85 of the kit's draw because its gate follows only 0.8 to 0.9 of its
threshold shift at this bias (a scratch regression on each instance's delvto over seeds 1
to 20, not committed). The
coefficient is the gate-referred spread, which is what an offset budget needs. The native
device's draw is scaled up at narrow widths by the kit, so its figure belongs to the
sizes it was fitted at (1 to 4 um wide, 0.5 to 0.9 um long).

Switches and leakage
--------------------

``build/gmid/switches.csv`` and ``switches.png`` give the on-resistance of each
``[switches]`` transmission gate against its signal voltage, with both sides at the signal,
the NMOS gate at the corner's supply and the PMOS gate at 0 V. The resistance is the
inverse of the summed channel conductances at vds = 0, sampled every 5 mV. The worst case
of every gate is at ss, -40 C, 1.14 V, where both devices are near threshold at mid-rail.

.. list-table:: On-resistance at ss, -40 C, 1.14 V
   :header-rows: 1

   * - Gate
     - NMOS, PMOS
     - At 0.55 V
     - Largest, and where
   * - minimum
     - 2/0.35, 4/0.35 um
     - 290 kOhm
     - 329 kOhm at 0.567 V
   * - input
     - 4 x 4/0.35, 6 x 4/0.35 um
     - 32.5 kOhm
     - 43.9 kOhm at 0.576 V
   * - vcmi
     - 4/0.35, 4/1 um
     - 169 kOhm
     - 1.97 MOhm at 0.635 V

A direct ngspice run of the minimum gate at 0.55 V gives 291.8 kOhm, 0.5 % above the
table. ``build/gmid/leakage.csv`` gives the off current of every device, length and finger
width at 125 C with the drain at the corner's supply. A pfet_01v8_lvt finger of 4/0.35 um
leaks 1.93 uA at ff and 3.25 uA at fs, against 30 nA and 77 nA at L = 1 um, which is why
every PMOS that sits off is 1 um long.

Native devices
--------------

``build/gmid/native.md`` is the evidence that the requirements ask for before
nfet_03v3_nvt is used anywhere. Each place in the ``[native]`` record is worked out at
every corner and temperature with the planned lvt device and with a native one. As M5, a
native driver lowers the first-stage output so far that the NMOS load stack loses all room
(-371 mV at sf, 125 C, against 38 mV with lvt). As the M3 cascode it gains nothing, and
with its gate at its source the native M3 still carries 41 uA to 179 uA at 125 C. In the
sampling gate it buys 0.72 V of overdrive at mid-rail but leaks 4.5 uA at sf, 125 C. The
native device therefore goes nowhere in dsm2 for now. The same report shows that the lvt
NMOS stack keeps only 38 mV at sf, 125 C, which the OTA sizing must widen. Every native
size in the record sits on a tabulated length (0.5 or 0.9 um), so sweeping the bin edges
left the report as it was: ``python -m douse gmid specs/dsm2.toml --out build/gmid --jobs 3``
wrote ``native.md`` and ``native.csv`` byte for byte the same as the build before it, and
no conclusion changed.

Build time
----------

In the CI run at commit ad470c2, on two cores, the five corners and the three mismatch
fits took 63 s and the whole ``make gmid`` 124 s, with the plots, switch, leakage and
native files taking the rest. That run swept the 21 grid lengths and three finger widths
only. The bin edges add 10 more lengths, and ``python -m douse gmid specs/dsm2.toml --out build/gmid --jobs 3`` on four
cores shared with other work then took 103 s for the corners and mismatch fits and 128 s
in all. ``python3 -m douse.gmid.benchmark specs/dsm2.toml`` times
single points with a model load each and scales them to the same grid. Run at commit
0474ead on two cores of its own, it measured 0.19 s for an operating point and 0.22 s
with its noise analysis, so the 2,721,600 operating points of the grid (483,840 of them
with noise) would take about 74 h that way.
