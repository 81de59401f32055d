# Scurel

Scurel turns a wanted IF, step rate and gain into a sized, laid-out 8/8-phase charge-sharing band-pass filter on IHP SG13G2 (1.2 V devices). The block it is proved on is `csbpf`, a 20 MHz IF filter at a 1.6 GHz step rate. Its charge-sharing core, `csbpf_core`, holds eight history capacitors, eight rotating capacitors, 64 rotation switches and 16 mixer switches, and is drawn, checked and extracted by the tool.

## 1. Set-up

Two commands are needed, from the repository's root, with `PDK_ROOT` pointing at the kit's install (default `/opt/pdk`).

| command | what it does |
|---|---|
| `make` | builds the design record, the schematic and the GDS of the core on the default targets (IF 20 MHz, fs 1.6 GHz, gain 12 dB at tt) |
| `make check` | runs pytest, the own layout check and `signoff run signoff/csbpf.toml` |

Only the system `python3` (3.11 or later) is needed on the PATH. The first `make` creates `.venv` and installs the packages pinned in `requirements.txt` from PyPI into it, and every target runs the tool from there. The Makefile sets `PDK=ihp-sg13g2`, because the machine's default kit is another one. `.ci/run` checks the tools and calls `make check`.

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

Other targets can be given on the command line, for example `make IF=15e6 FS=1.6e9 GAIN_DB=10`. A target that the 8/8 filter cannot reach (an IF at or beyond fs/8, a step rate outside 0.1 to 3.2 GHz, a gain whose C_R falls under its parasitics or whose arrays outgrow their area allowance, an unknown kit) stops with an error and writes no record.

| target | output |
|---|---|
| `make gmid` | `build/gmid/`, the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the tt, slow, slow_cold and fast corners and their manifest, which the design record is built after (`JOBS=2` ngspice runs at a time) |
| `make design` | `build/csbpf/design.json`, the design record that every generator reads, and a printout of the ratio, C_tot and the step model's figures for the drawn core |
| `make netlist` | `build/spice/csbpf_core.spice` |
| `make layout` | `build/gds/csbpf_core.gds` |
| `make check-layout` | dummy-ring and common-centroid check of the arrays, which exits non-zero on any finding |
| `make test` | pytest, including the ideal-switch ngspice proof |
| `make paper` | the filter table of the code and the ideal-switch runs against it (`python -m scurel paper`) |
| `make core-report` | extraction of the core, its node capacitance against the tool's estimate, and a timed 200 ns transient (about 8 minutes) |

Bench post scripts read their waveforms with `python -m scurel measure response DATA --amplitude A --start T0`, which prints the response figures as `name = number` and exits non-zero, printing no figure, on a dead or stalled ring or on unreadable data.

## 4. Repository

The repository is laid out as follows.

| path | content |
|---|---|
| `scurel/` | the Python package |
| `templates/` | jinja2 SPICE templates |
| `signoff/` | `csbpf.toml`, the copies of the locked limits, and `pending` |
| `tests/` | pytest, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `benches/` | ngspice decks |
| `doc/` | design review and reports |
