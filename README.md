# Douse

Douse turns a switched-capacitor delta-sigma modulator specification into sized transistors, netlists, testbenches and a laid-out block on SKY130 at 1.2 V. It is proved on dsm2, a fully differential second-order 1-bit modulator (fs 256 kHz, OSR 128, 1 kHz band), whose specification is `specs/dsm2.toml` and whose sign-off limits are `signoff/dsm2.limits.toml`.

## Set-up

On a fresh machine of the project's kind, from the repository root:

```
make          # installs Douse into .venv and builds the gm/ID tables, every netlist and layout into build/
make test     # runs the tests
```

`make signoff` then judges what was built, and `.ci/run` does all three as CI does. The gm/ID tables (`make gmid`, 383 s on two cores in a `.ci/run` at commit 7c0285b) land in `build/gmid`, with their plots, the switch and leakage data, the native-device report and the fitted mismatch coefficients; `doc/gmid.rst` describes them, and `python3 -m douse.gmid.benchmark specs/dsm2.toml` times the batch build against one model load per point. `make model` (part of `make`, under a minute) runs the behavioural loop into `build/model`: SNDR at the three tones, the comparison with the SQNR formula, the swing check, the 2-1-1 cascade mode and their plots, summed up in `build/model/model.md`; `doc/model.rst` describes them. `make budget` (part of `make`, under a minute) runs the noise allocation into `build/budget`: both loops' quantization from one run set, the trade of OTA current against predicted SNDR at 125 C, the chosen capacitors and OTA targets, the current budget and the thesis's case, summed up in `build/budget/budget.md`; `doc/budget.rst` describes them. The chosen point is the generated `[allocation]` record at the end of `specs/dsm2.toml`, and `make allocation` copies a new one in after a deliberate change. `make ota` (part of `make`, 98 s in the same run) sizes both OTAs from that record into `build/ota`: sizes, node voltages and the headroom check at every corner and temperature, the pole-zero model of both compensations and its margins, with the loop gains in `build/ota/bode.png`, summed up in `build/ota/ota.md`; `doc/ota.rst` describes them. The sizing is the generated `[sizing]` record at the end of `specs/dsm2.toml`, with the common-mode feedback's capacitors and switches, and `make sizing` copies a new one in. The clock generator's bench clocks and the OTA benches ota_ac, ota_noise, pz_compare and ota_startup run through `.venv/bin/python -m douse.benches BENCH`, which signoff calls at each point, and `signoff sim signoff/dsm2.toml ota_ac --schematic --corner tt` runs one while designing. They run on the first OTA, and `--ota ota2` runs ota_startup on the second (signoff's bench ota2_startup). `python -m douse.circuits.clkgen specs/dsm2.toml` prints the load estimate of each clock output that the clock generator's sizing record holds. `make layout` draws every cell into `build/gds`, wired by our channel router (`douse/layout/route.py`), with a PNG picture beside each GDS. After a deliberate change to a circuit, `make views` refreshes the committed netlists in `netlists/`, which signoff compares with every rebuild. `python3 -m douse.circuits.mismatch` repeats the Monte Carlo fit of the threshold mismatch that the comparator's sizing record cites, and `--device` fits the other two devices.

`make montecarlo` runs the benches of the mismatch rows (the `[[spec]]` rows with `samples`, today cmp_offset_sigma through the bench cmp_offset) through `signoff sim` with more samples, at the rows' corners and temperatures and on signoff's fixed seeds, so `make montecarlo SAMPLES=40` repeats the sign-off's samples exactly. SAMPLES defaults to 300 and CORES to 2. The target leaves what signoff printed in `build/montecarlo/sim.log`, every run in `build/montecarlo/runs`, and `build/montecarlo/summary.md`, which gives for each temperature the number of samples and the mean, sigma and range of every figure that the bench prints. Sigma and range are taken as signoff prints them, and the mean is taken over the sample runs. On three cores the target took 2 minutes with 40 samples and 14 minutes with 300.

The design is described in `doc/gmid.rst`, `doc/model.rst`, `doc/budget.rst`, `doc/ota.rst`, `doc/comparator.rst` and `doc/clocks.rst`, and the review of the plan in `doc/design_review.rst`.

The first command installs the Python packages that Douse imports (numpy, scipy, sympy, pandas, matplotlib, klayout and pytest) from PyPI into `.venv`. Every one of them is served there, so no replacement package is used.

## Tools

Douse needs these tools on the PATH, and the SKY130 kit (sky130A) under `PDK_ROOT`:

| tool | used for |
| --- | --- |
| ngspice | gm/ID sweeps, testbenches, mismatch runs |
| KLayout | the kit's DRC deck (through signoff) |
| Magic and netgen | DRC, extraction and LVS (through signoff) |
| signoff | the project's sign-off |

`signoff` is the machine's sign-off command. It is configured in `signoff/dsm2.toml` and run as `signoff run signoff/dsm2.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the list of rows, cells and faults not met or not built yet.

## Layout of the repository

| folder | contents |
| --- | --- |
| douse/ | the package: specification, kit facts, gm/ID tables, behavioural loop, netlist writer, layout, ngspice runner |
| specs/ | the worked example dsm2 and its sizing records |
| netlists/ | the generated netlists, committed and compared with each rebuild |
| benches/ | ngspice testbenches that signoff runs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, with inputs in tests/cases, outside files in tests/fixtures and planted faults in tests/faults |
| doc/ | design notes and the design review |
