# slipflop

slipflop is a library of current-mode logic (CML) flip-flops and support cells for the IHP SG13G2 SiGe BiCMOS process. It ports the current-mode flip-flop of the Rensselaer SiGe FPGA thesis (Chapter 4, basic cell improvement) to the npn13G2 HBT, for radar and other mixed-signal chips that need flip-flops at tens of GHz with a logic swing that holds from -40 to 125 C.

Every cell is drawn by a KLayout Python generator in `slipflop/` that places the kit's own SG13_dev PCells (npn13G2, rppd, sg13_lv_nmos, ptap1) on a common row template, so a cell can be rebuilt from its source and the PDK alone. The user guide is in `doc/`.

## Set-up and use

On a fresh machine these two commands do all set-up:

```
make          # build every view (GDS, LEF), then sign off
make test     # run the unit tests of the project's own code
```

`make` needs `PDK_ROOT` pointing at the process kits (the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`), KLayout, ngspice, Magic and netgen on `PATH`, and the `signoff` command. The project's own Python packages go into `build/venv`, which `make` creates.

Reports that are committed, each with the target that renews it:

| target | report |
| --- | --- |
| `make temperature-commit` | `doc/temperature.csv` and `.rst`, swing and tree current from -40 to 150 C (`make temperature POINTS="27 125"` checks two points against it) |
| `make toggle-commit` | `doc/toggle.csv` and `.rst`, the divide-by-two toggle rate of sf_dff_1 (`make toggle` checks it) |
| `make headroom` | `doc/headroom_data.csv`, the figures of the headroom study in `doc/headroom.rst` |
| `make hookup` | `doc/hookup.csv`, sf_bias feeding sf_dff_1: fan-out, wake-up of a group and EN sequencing, in the sf_bias section of `doc/cells.rst` (about 30 minutes) |
| `make lef-commit` | `lef/*.lef`, the cell abstracts |
| `make lib-commit` | `lib/slipflop_tt.lib`, `_ss.lib` and `_ff.lib`, the Liberty files from the project's characteriser |
| `make verilog-commit` | `verilog/*.v`, the Verilog models, made from the committed typical Liberty (run it after `lib-commit`) |

`make checks` runs the project's own checks beside signoff, as CI does: the second review's first case (`make cases`), the second methods for the bench figures (`make crosscheck`), the shared bench deck against one deck a copy (`make bench-compare`), the toggle table (`make toggle`) and the temperature table at 27 and 125 C.

## Sign-off

The project needs the `signoff` command, which judges every view against the kit's DRC and LVS, re-simulates the cells in ngspice and runs the project's benches (`signoff run signoff/slipflop.toml`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is a row of `signoff/pending`. That file lists every figure not met yet (rows keyed `slipflop:`) and every cell, view, bench and fault of the specification that is not built yet (rows keyed `plan:`).

## Layout of the repository

| folder | contents |
| --- | --- |
| `slipflop/` | cell catalogue, cell generators, row template, kit device placement, LEF writer |
| `cells/` | hand-written CDL schematics, one a cell |
| `benches/` | SPICE testbenches that signoff runs |
| `characterize/` | the project's ngspice runner, the benches that signoff runs as commands, the temperature table, toggle rate and headroom study |
| `lef/`, `verilog/` | committed views, each made by a named generator or written by hand |
| `signoff/` | sign-off configuration, specification and the pending list |
| `doc/` | user guide in reStructuredText |
| `tests/` | unit tests, with own inputs in `tests/cases/` and deliberate test bugs in `tests/faults/`; files from elsewhere would go in `tests/fixtures/`, and there are none yet |

## Adding a cell

The list of cells is kept in one catalogue, `slipflop/catalog.py`. It holds each cell in library order with its generator, the generator's parameters and their defaults, and the pin roles that the benches and the characteriser read, and the Makefile, the GDS build, the PCell library and the characteriser all take their cells from it. To add a cell, you write its generator as a function in a module of `slipflop/cells/`, its hand-written schematic as `cells/NAME.cdl` and its entry in the catalogue. You then add its name to the `cells` list of `[library]` in `signoff/slipflop.toml`, in the catalogue's order, and give it a `[[cell]]` entry with its levels and bias pins. A logic cell also needs its bench and specification rows in `signoff/slipflop.limits.toml`, an instance in `tests/cases/every_cell.v` and fresh committed views (`make lef-commit`, `lib-commit` and `verilog-commit`). `make test` fails until the sign-off configuration, the schematic and the generator agree with the catalogue, and `make` stops at once if the catalogue cannot be read.
