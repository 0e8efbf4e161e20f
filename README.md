# flint-divider

flint-divider is a library of SiGe HBT prescaler cells for IHP SG13G2. Each cell is generated from a YAML parameter set (cells/CELL/CELL.yaml) into an xschem schematic and netlist, a KLayout layout script and its GDS, a LEF abstract and a Verilog model. An array cell such as fd_ecl_chain4 is a parameter set that lists its slices, which the build abuts left to right after checking every junction and the rail current and drop. A parameter set names its cell and its circuit (`topology`), so that a variant of a circuit, such as a second drive of a divider, is built under a name of its own. A parameter set that fails validation is refused with a message that names the file and the key, and nothing is written for it.

## Use

On a fresh machine, from the repository root:

```
make
make test
```

`make` installs what the project uses, builds every cell and measures it on its extracted layout. `make test` runs pytest, the DRC of abutted slices and `signoff run signoff/ecl.toml`, then prints signoff/pending. It fails when pytest, the abutment DRC or signoff fails.

The project runs in its own virtual environment, .venv in the repository root, which `make install` makes from the `python3` on PATH (Python 3.11 or later, or another interpreter given as `make install PYTHON=/usr/bin/python3`). Every make target puts .venv/bin first on PATH, so a Debian python3 that refuses a pip install outside a virtual environment (PEP 668) works as well.

| target | action |
|---|---|
| all | install, build, then char (the default target) |
| install | missing Debian packages, the virtual environment .venv, pytest and this package with `pip install -e .` into it |
| build | `python3 -m flint_divider.cli build` for every cells/*/*.yaml, then `headroom` |
| char | `signoff extract`, then the measured tables (`flint-divider char`) and the datasheets (`flint-divider datasheet`) |
| test | pytest, the abutment DRC, signoff, then the pending list |
| abut | DRC of abutted slices with tools/abut_drc.py, run by `$PYTHON_EXE` |

The Makefile runs the generator as `python3 -m flint_divider.cli` rather than the installed command, so that a copy of the tree, where signoff plants a fault, builds with its own code. `flint-divider` stays the command for users.

The build writes every view under build/ (build/cells/CELL and build/gds/CELL.gds). `flint-divider build --update` also copies the views over the committed ones in cells/CELL, and signoff's rebuilt check fails when a committed view differs from the one just built.

`make char` measures every cell on the netlist that `signoff extract` writes from its layout, at the tt and ss corners of the locked limits file. `flint-divider char` first refuses every cell with a signal net above the wiring limit (Specification, section Characterisation), and then writes the measured table build/cells/CELL/CELL.csv. A divider's table also holds the toggle rate of its schematic netlists, and the five largest nets of its wiring go to build/cells/CELL/CELL_wiring.csv. `flint-divider datasheet` writes the datasheet build/cells/CELL/CELL.rst, and `--update` copies each of these over the committed one. The rebuilt check compares them. `flint-divider char --confirm` runs each divider again from each start state, with longer runs, at its committed toggle rate and one search step above it, and with `--schematic` does the same on the committed schematic netlists at the committed schematic toggle rate. The Kit comparison document comes from `python3 benches/kit_div2.py`. The speed study of fd_ecl_div2 (doc/speed.rst) comes from `python3 tools/speed_study.py`, and the overshoot table that the headroom check reads (flint_divider/data/overshoot.csv) from `python3 tools/overshoot_table.py`. `python3 tools/filter_attenuation.py`, run after `make char`, compares the supply filter of the extracted fd_ecl_div2 with a first-order low-pass of its drawn R and C. CI runs none of them.

The build uses the kit at `$PDK_ROOT/ihp-sg13g2`, and PDK_ROOT defaults to /opt/pdk. Every stage prints its wall time. CI runs .ci/run, which installs make and git, gives itself a fresh HOME when none is writable, runs `make install` with Debian's /usr/bin/python3 in a clone of its own, and then runs `make` and `make test` exactly as above.

## Tools

| tool | use |
|---|---|
| Python 3.11 or later | the generator and its tests, in .venv (PyYAML, klayout, pytest) |
| xschem | schematics, symbols and netlists in batch mode |
| ngspice | simulation of the benches |
| KLayout | layout with the kit's PCells, GDS |
| Magic | extraction for LVS and parasitics, run by signoff |
| Netgen | LVS, run by signoff |
| signoff | the sign-off command |

The last line of a `signoff run` is its verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on the pending list, and although the run exits with status 0, it is not a sign-off. SIGNOFF FAIL and SIGNOFF ERROR exit with a non-zero status and fail `make test`.

## Repository

| path | content |
|---|---|
| cells/ | one folder per cell with its parameter set and committed views |
| flint_divider/ | the generator |
| benches/ | SPICE decks and bench scripts that signoff runs |
| signoff/ | signoff configurations, the locked limits files and the pending list |
| tests/ | pytest, with the project's own inputs in tests/cases, files from elsewhere in tests/fixtures and planted faults in tests/faults |
| doc/ | specification and design review |
| tools/ | generators of committed data, the abutment DRC and the speed study |
| build/ | GDS, extracted netlists and logs, never committed |

## Open items

Every open item is a row of signoff/pending that names the check and gives the reason. A row is removed as soon as nothing under it fails.
