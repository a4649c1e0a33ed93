# GUAPO

GUAPO is a library of Magic Tcl layout primitives for matched analog devices: a common-centroid pair, a current mirror with end dummies, a multi-finger switch, guard rings and a MOS decap filler. Each primitive draws its cell on the kit grid and writes its own SPICE netlist. All five exist and are checked alone over a sweep of sizes on both kits (doc/primitives.rst). The SG13G2 sweep is signed off. On SKY130 the NMOS switches miss their on-resistance row at ss 45 C, which signoff/pending lists.

The library is proven on a two-cell quadrature ring VCO (Maneatis delay cells, tuned by tail bias current, with an injection-current port) for the 401-406 MHz MedRadio band. The same VCO is built on two kits, SKY130 at 1.8 V and SG13G2 at 1.2 V, each with its own schematics, sizes, benches and a layout drawn only from the primitives. The VCO is signed off after Magic RC extraction with its startup, tuning, carrier, quadrature and lock benches (doc/vco_benches.rst) and five faults. Several rows are not met yet, among them the centre frequency, the SKY130 power, the quadrature under mismatch and the injection lock, and the noise bench and the views do not exist yet. Everything not met or not built is listed in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the tables, layouts, netlists and benches from source, then runs `signoff run` on every configuration |
| `make test` | runs the project's own tests and the same sign-off side by side |
| `.ci/run` | what CI runs: installs what it uses, runs `make test` and prints signoff/pending |
| `make layout` | draws the primitive sweep and the VCO of both kits and writes their cells, netlists and bench decks under build/layout and build/benches |
| `make ring-check` | counts the closed substrate rings around each tail mirror of the VCO on both kits |
| `make extracted` | runs the sign-off's RC extraction of the VCO alone on both kits and copies the netlist to build/extracted |
| `python3 datasheet/mc_worst.py build/signoff/vco_KIT/spec/values.csv` | prints the quadrature row's Monte Carlo samples per corner: largest magnitude, mean and mean plus and minus 3 sigma |
| `python3 sizing/extracted.py --kit KIT` | measures each phase node's capacitance on the schematic and on the extracted VCO and writes doc/extracted_KIT.rst |
| `make tables` | builds the gm/ID tables, the cell tables at the cells' own finger widths and source-to-body voltages, and the pass-device tables |
| `make netlists` | netlists each kit's VCO schematic with xschem |
| `make benches` | netlists each kit's proof, carrier, startup, tuning, quadrature and lock benches with xschem |
| `make signoff` | runs `signoff run` on signoff/primitives_KIT.toml and signoff/vco_KIT.toml of both kits, the VCO's benches in their short form (`SHORT=0` for the full form) |
| `make own-tests` | runs the project's own tests without the sign-off |
| `make schematics` | renders the schematics of both kits to SVG under doc/ |
| `make figures` | rewrites the committed figures and tables of doc/gmid.rst from the tables |
| `make sizing` | reruns the sizing with the command recorded in each design/KIT/sizes.tcl and writes doc/sizing_KIT.rst |
| `python3 sizing/sense.py --kit KIT --write` | runs the proof bench with every terminal on IP sensed and rewrites doc/schematic_run_KIT.csv, which the sizing report reads |
| `python3 sizing/characterize.py --kit KIT --ibias ...` | runs the proof bench over corners and bias with the layout estimate, searches the carrier at tt 37 C and runs the widened cross-coupled fault (doc/characterization_KIT.rst) |

The project needs `signoff`, the sign-off tool installed on the build machine. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, the one list of what is not met or not built yet.

The sizing runs no ngspice. When it changes the sizes, `make netlists benches`, the sensed run and `make sizing` once more bring the report up to date, because the record names the sizes it was run on.

The Python parts run in a virtual environment, .venv, that make creates from requirements.txt (numpy, scipy, spicelib and pytest from PyPI).

## Tools

| Tool | Used for |
|---|---|
| ngspice | gm/ID sweeps, benches |
| xschem | schematics and benches, netlisted to SPICE |
| Magic | layout generators, RC extraction |
| netgen | LVS |
| KLayout | the kit's DRC deck |
| signoff | DRC, LVS, extraction, benches on the extracted netlist and the specification rows |

Python (numpy, scipy, spicelib, pytest) is used only for the gm/ID tables, the sizing and the figures taken from bench runs.

## Kits

| Kit | signoff kit | NMOS | PMOS | VDD |
|---|---|---|---|---|
| SKY130 | sky130 | sky130_fd_pr__nfet_01v8 | sky130_fd_pr__pfet_01v8 | 1.8 V |
| SG13G2 | ihp-sg13g2 | sg13_lv_nmos | sg13_lv_pmos | 1.2 V |

Both kits are taken from `$PDK_ROOT`. The kit facts that the code uses live in one Tcl file per kit under kits/.

## Repository

| Folder | Contents |
|---|---|
| .ci/ | the CI script |
| kits/ | kit facts, xschemrc and magicrc per kit |
| gmid/ | gm/ID sweeps, tables and lookup |
| sizing/ | the Maneatis sizing, the sensed proof run, the characterisation and the extracted phase-node comparison |
| layout/ | the primitives, the primitive sweep and its bench decks, the VCO generator and the ring check |
| design/ | schematics, symbols, benches and sizes per kit, and the measure scripts that the benches share |
| datasheet/ | the Monte Carlo worst-case script |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | the primitives and VCO layout notes, the gm/ID note, sizing and characterisation reports, the design review, schematic renders and study decks |
| tests/ | own inputs in cases/, faults/ and the project's tests |

Build products go under build/ and are never committed.
