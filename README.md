# Scurel

Scurel turns a wanted IF, step rate and gain into a sized, laid-out 8/8-phase charge-sharing band-pass filter on IHP SG13G2 (1.2 V devices). The block it is proved on is `csbpf`, a 20 MHz IF filter at a 1.6 GHz step rate. Its charge-sharing core, `csbpf_core`, holds eight history capacitors, eight rotating capacitors, 64 rotation switches and 16 mixer switches, and is drawn, checked and extracted by the tool. The schematic of the top cell `csbpf` is whole: the inverter-based gm-cell with its common-mode loop and its bias from IBIAS, the core, and the latch-ring phase generator that drives the core from CK and CKB. The top cell has no layout yet.

## 1. Set-up

Two commands are needed, from the repository's root, with `PDK_ROOT` pointing at the kit's install (default `/opt/pdk`) and `PDK` naming `ihp-sg13g2` or unset.

| command | what it does |
|---|---|
| `make` | builds the design record, the phase generator sizes, the schematics of the core and of `csbpf`, and the GDS of the core on the default targets (IF 20 MHz, fs 1.6 GHz, gain 12 dB at tt) |
| `make check` | runs the own layout checks, then `make gm-op cm-loop` on the schematic and extracted gm-cell, then `make check-reduced`, then `signoff run signoff/csbpf.toml` with pytest beside it at the lowest priority |

Only the system `python3` (3.11 or later, with its venv module) is needed on the PATH. The first `make` creates `.venv`, installs the packages pinned in `requirements.txt` from PyPI into it, and installs the project itself from `pyproject.toml`, which gives the `scurel` command (`.venv/bin/scurel`, the same as `python -m scurel`). setuptools is pinned with the others because it builds that command: the copy that a Python 3.11 venv starts with is too old to. Every target runs the tool from `.venv`. The Makefile takes the kit from `PDK`, `ihp-sg13g2` when it is unset, and passes it to the tool, whose gm/ID, design and ngspice steps refuse any other kit: where the machine's default `PDK` names another kit, `export PDK=ihp-sg13g2` first (`.ci/run` does), for pytest too. `.ci/run` installs `python3-venv` with apt where it is missing, checks the other tools, and calls `make check`.

## 2. Tools

The project needs the following tools on the machine.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, RC extraction, the specification's benches and the planted faults |
| ngspice 45 (KLU built in) | simulation |
| KLayout and its Python module | layout generation and the own layout check |
| Magic and netgen | called by `signoff` for extraction and LVS |
| Python 3.11 or later, with numpy, scipy, jinja2, klayout and pytest in `.venv` | the tool and its tests (spicelib is not used) |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## 3. Targets

Other targets can be given on the command line, for example `make IF=15e6 FS=1.6e9 GAIN_DB=10`. The gain is the wanted gain at tt. The record and everything built from it follow the targets: `build/csbpf/targets` holds them and `PDK` for the last record and is rewritten only when they change. A target that the block cannot reach fails `make`, removes the last record and writes none: an IF at or beyond fs/8, a step rate outside 0.1 to 3.2 GHz, a gain whose C_R falls under its parasitics or whose arrays outgrow their area allowance, a predicted gain under 6 dB at the slow corner, a gm-cell over its 1.0 mA share at the fast corner, a gm-cell whose table g_o exceeds 120 uS at the slow or fast corner, a gain over the most that the gm-cell reaches at tt (its g_o grows with its current as its gm does, so the gain peaks, near 27 dB at 20 MHz), or an unknown kit in `PDK`.

| target | output |
|---|---|
| `make gmid` | `build/gmid/`, the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the tt, slow, slow_cold and fast corners and their manifest, which the design record is built after (`JOBS=2` ngspice runs at a time) |
| `make design` | `build/csbpf/design.json`, the design record that every generator reads: ratio, C_tot, trimmed unit, switch widths, gm-cell sizes and the parasitic estimate from the drawn core and 50 fF of load on each output, iterated to a fixed point, with the step model's figures at tt and at the slow corner |
| `make phases` | `build/csbpf/phases.json`, the phase generator's cell sizes and the driver chain, sized for the largest phase line load (switch gates from the record, wiring of the drawn core and an allowance for the routes to the core) |
| `make netlist` | `build/spice/csbpf_core.spice`, `build/spice/csbpf_phases.spice` (the phase generator alone, for its sign-off as a cell), and `build/spice/csbpf.spice` with the core, the gm-cell, the phase generator and the top cell |
| `make startup` | the start-up bench at the six corners: four RSTB releases across a CK period, each of which must give exactly one token and a first full set of eight phases within 10 CK periods |
| `make phase-mismatch` | the phase bench on the extracted phase generator with the extracted core's line wiring, 30 fixed seeds at fast and at slow_cold, judged at the mean less three sigma of each die's least gap (at least 15 ps) and least time above 0.9 VDD (at least 5.3 rotation-switch time constants); it exits non-zero on a miss (`JOBS` runs at a time, about 7.5 core-minutes a run, some 450 core-minutes in all) |
| `make phase-table` | the phase bench on the schematic and on the extracted phase generator, both with the extracted core's line wiring, at the six corners and six tt mismatch samples, side by side, and exits non-zero when a point misses the pulse check (about 100 core-minutes, nearly all of it on the extracted view) |
| `make cm-loop` | the loop gain of the gm-cell's CM loop at the six corners (DC gain, unity-gain frequency, phase margin and CM operating point) on the schematic and on the extracted `csbpf_gm` (`signoff extract`), which exits non-zero when the least phase margin of either is under 45 degrees, and a closed-loop CM step of the schematic at tt compared with the step that the loop gain predicts (`doc/reports/cmloop.rst`) |
| `make gm-op` | the gm-cell alone at the six corners, schematic and extracted side by side: node conductance and added capacitance at each mixer node, device conductances and operating point, which exits non-zero when a node conductance reaches 150 uS, any conductance is negative, or the tool's estimate of the added capacitance (devices and drawn wiring) is more than 10% off the extracted cell at tt |
| `make layout` | `build/gds/csbpf_core.gds`, `build/gds/csbpf_phases.gds` (the phase generator drawn from `build/csbpf/phases.json`) and `build/gds/csbpf_gm.gds` (the gm-cell drawn from the design record) |
| `make phases-picture` | `doc/reports/phases_layout.png`, the picture of the phase generator made from its GDS (committed, so made on request only) |
| `make gm-picture` | `doc/reports/gm_layout.png`, the picture of the gm-cell made from its GDS (committed, so made on request only) |
| `make check-layout` | dummy-ring and common-centroid check of the arrays, then the matched-row check of the gm-cell `build/gds/csbpf_gm.gds` against `build/spice/csbpf_gm.spice`, each of which exits non-zero on any finding |
| `make test` | pytest, including the ideal-switch ngspice proof and the start-up bench at every corner |
| `make paper` | the filter table of the code and the ideal-switch runs against it (`python -m scurel paper`) |
| `make profile` | the run time of the response bench at tt by part: the whole block, the gm-cell and core with ideal phases, the core with ideal phases and transconductor, the gm-cell alone and the phase generator with lumped loads, from ngspice's own counts |
| `make reduced` | `build/reduced/csbpf_core.spice`, `csbpf_phases.spice` and `csbpf_gm.spice`, the reduced RC views that signoff simulates in place of Magic's netlists (`extracted =` in `signoff/csbpf.toml`), made by `scurel reduce` from `build/extracted/` (`signoff extract`) at the threshold `REDUCE_PS` |
| `make check-reduced` | the total capacitance of every port and net of each reduced view against Magic's netlist, printed net by net, which exits non-zero when a net differs by more than 0.1% or is missing, or when a netlist cannot be read |
| `make reduce-study` | the run-time and accuracy runs of the reduction report: the core transient and the phase generator bench on Magic's netlist, the merged view and the reduced view at 10 and 20 ps ceilings and at tt, fast and slow_cold (`JOBS` runs at a time, about 100 core-minutes) |
| `make core-report` | extraction of the core, its node capacitance against the tool's estimate with the error and band of each node, and a timed 200 ns transient (about 9 minutes) |

The response bench, `benches/response.sp`, runs `csbpf` from reset with wanted tones at 200, 180 and 160 MHz and an image tone at 220 MHz, 10 mV differential each. They land at 0, +20 and +40 MHz of V_C and at exactly -20 MHz, on the 20 MHz grid of a coherent 50 ns window (80 steps) that opens at 62.5 ns. CK runs at 52% duty for its first 21 periods, where the phase gap and overlap are also read, and at 48% from there on. The history and rotating nodes start 3 mV under VDD/4, near where the slow corners' common mode settles. The window opens before the filter's turn-on transient has gone, so the measurement takes the pole from the outputs' difference one window apart over the 16 steps before the window and removes the transient along it. `benches/response_post.py` prints the centre frequency error, image rejection, gain, supply current, phase gap and overlap, the fitted centre, the end of the output common-mode settling and the run time. One run took 1.6 to 2.5 core-minutes in the CI run at commit d3c143b (10 ps step ceiling, reltol 1e-3). Bench post scripts read their waveforms with `python -m scurel measure response DATA --amplitude A --start T0 --lead N --settle S`, which prints the response figures as `name = number` and exits non-zero, printing no figure, on a dead or stalled ring, on a pulse too narrow to hold a rotation switch above 0.9 VDD for S seconds (the post script takes 5.3 time constants from the design record), on unreadable data, on an output common mode still moving by more than 1 mV (against the same LO period one window later) just before the window opens, or on a transient that one pole does not explain to 0.1% of the largest tone. The image figure is read at -IF, with the leak of an output's gain error between the +IF and -IF bins taken from the empty mirror of the +40 MHz tone, and each output pair's gain is read at +IF as the wanted tone's share of what the pair carries there.

The gm-cell check, `python -m scurel check-layout GDS --top csbpf_gm --matched SPICE [--axis X]`, extracts every transistor finger of the flattened top cell with KLayout, one device per gate, and names its nets by the labels (text on N/25 of Metal1 to Metal5 and TopMetal1, or on TEXT 63/0 over Metal1). A finger is named after the schematic device of the same kind, gate net and pair of diffusion nets. A finger whose gate and diffusions are all on one net is a dummy, as LVS drops it (the supply, or the source of a sense pair). The matched pairs are XMNP/XMNN, XMPP/XMPN, XMCP/XMCN, XMS1/XMS3, XMS2/XMS4 and XMBA/XMBB, the P-side device first, and the interdigitated groups are XMNP/XMNN, XMPP/XMPN, XMCP/XMCN, XMS1/XMS2, XMS3/XMS4 and XMBA/XMBB. Each finding is printed as `FAIL` followed by its rule, as listed below.

| rule | finding |
|---|---|
| `finger order` | a run of a group's fingers in one row is not made of units of two fingers of one device around a shared drain strip, two neighbouring units belong to the same device, or the run lacks a device of its group |
| `dummy` | a run of matched fingers has no dummy finger next to it, within 3 gate pitches, at either end |
| `mirror` | a finger of a matched pair has no finger of its partner at 2 x axis - x and the same y, within 1 nm, with the same W and L (the axis is the centre of the drawn box unless `--axis` is given) |
| `missing` | a matched device is not in the schematic or has no finger in the layout |
| `unlabelled` | a finger has a terminal on a net without a label |
| `unidentified` | a finger matches no schematic device or more than one, or a gate lies in NWell or pSD but not both |

The command exits with 1 on any finding and with 2 when the layout, its top cell or the schematic's subcircuit cannot be read, including a schematic line it does not understand.

The phase generator benches use two more commands. Both take `--settle S`, the least time in seconds that a pulse must spend above 0.9 VDD (5.3 rotation-switch time constants, from the record). `python -m scurel measure phases DATA [DATA ...] --start T0 --stop T1 --settle S` takes one run per CK duty and prints the least gap, the greatest overlap, the greatest supply current, the pulse width range, the least time above 0.9 VDD and the least gap of each pair over a window of whole LO periods. `python -m scurel measure startup DATA --max-cycles N --settle S` finds the first full set of eight phases after every RSTB release, checks that exactly one token follows it and that every phase stays low while RSTB is low, and prints the longest start-up in CK periods and the number of releases. Both exit non-zero, printing no figure, when any run or release fails.

## 4. Repository

The repository is laid out as follows.

| path | content |
|---|---|
| `scurel/` | the Python package |
| `templates/` | jinja2 SPICE templates |
| `signoff/` | `csbpf.toml`, the copies of the locked limits, and `pending` |
| `tests/` | pytest, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `benches/` | ngspice decks |
| `doc/` | design review and reports (core, Release 1, Release 1 sizing, phase generator, gm-cell CM loop, gm-cell layout and extracted benches, csbpf schematic, reduced RC views) |
