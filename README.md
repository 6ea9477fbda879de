# gefacmp

gefacmp is a cell library for the IHP SG13G2 process. It holds rival full adders (mirror, 12T pass-transistor, CPL, hybrid and 9T) and the C-elements of a dual-rail asynchronous datapath. Each cell is drawn by a Magic Tcl script in the 3.78 um row of sg13g2_stdcell, abuts the kit's cells, and is extracted and simulated on the kit's PSP models in ngspice.

## Use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, Magic 8.3, netgen, ngspice 45, KLayout and the `signoff` command, which is the project's sign-off. Set-up, build and sign-off of every cell:

```
make setup all pins extract signoff
```

Tests:

```
make test
```

`signoff run signoff/gefacmp.toml` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and that list is printed at the end of every CI run.

## Cells

| cell | function | transistors | sites | area (um2) |
|---|---|---|---|---|
| gefacmp_fa_mirror_1 | full adder, S = A ^ B ^ CI, CO = majority | 28 | 17 | 30.845 |

The area is that of the cell boundary, from the `signoff run` of CI. The other cells of the first release are listed in signoff/pending until they are drawn.

## Layout

| path | contents |
|---|---|
| cells/NAME/NAME.cdl | schematic, written by hand |
| cells/NAME/NAME.tcl | Magic layout script |
| cells/NAME/NAME.v.in | Verilog function |
| layout/ | row frame, shapes and pins shared by the layout scripts; LEF and pin access scripts |
| char/ | views generated from the sources (Verilog now; Liberty next) |
| lef/, verilog/ | committed views, rebuilt by `make views` |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/design_review.rst | design review findings and what covers each |

## Targets

| target | does |
|---|---|
| setup | installs the Python packages of requirements.txt |
| layout | GDS and .mag of each cell in build/gds and build/mag; `make CELL=NAME layout` draws one |
| lef | LEF of each cell in build/lef |
| pins | pin access of every committed LEF by OpenROAD's router, at all seven offsets of the 0.42 um Metal2 tracks, in four orientations |
| verilog | Verilog of each cell in build/verilog |
| extract | extracted netlists in build/extracted, by `signoff extract` |
| views | copies build/lef and build/verilog over lef/ and verilog/ |
| signoff | `signoff run signoff/gefacmp.toml` |
| test | pytest over tests/ |

Every target writes under build/ except `views`, so the `[[rebuilt]]` check of `signoff` compares a fresh build with the committed views.
