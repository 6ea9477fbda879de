# gefacmp

gefacmp is a cell library for the IHP SG13G2 process. It holds rival full adders (mirror, 12T pass-transistor, CPL, hybrid and 9T) and the C-elements of a dual-rail asynchronous datapath. Each cell is drawn by a Magic Tcl script in the 3.78 um row of sg13g2_stdcell, abuts the kit's cells, and is extracted and characterised on the kit's PSP models in ngspice at six corners.

## Use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, Magic 8.3, netgen, ngspice 45, KLayout, OpenROAD, OpenSTA, Icarus Verilog and the `signoff` command, which is the project's sign-off. Set-up, build and characterisation of every cell, the routed block, and the sign-off:

```
make setup all pins signoff study-check
```

Tests:

```
make test
```

A case that fails and is kept as a listed miss is marked as an expected failure, and `make test` reports it without failing:

| test | miss |
|---|---|
| tests/test_char_sim.py::test_a_propagate_chain_keeps_its_carry_high | the carry high of the 12T adder falls along a propagate chain (72%, 52% and 6% of VDD after one, two and three cells at tt 1.20 V 27 C), because every carry restorer draws its current through the pass devices ahead of it |
| tests/test_cpl_chain.py::test_cpl_carry_is_no_slower_than_the_kit_composition | the CPL adder's carry is slower than the kit composition's in a five-bit propagate chain of extracted cells (152 ps against 108 ps at tt 1.20 V 27 C, 265 ps against 173 ps at ss 1.08 V -40 C), because each rising internal carry node is charged through an nMOS pass device and finished by its keeper |

`signoff run signoff/gefacmp.toml` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and that list is printed at the end of every CI run. Its `faults` check plants each patch of tests/faults/ in a copy, draws the patched cell again and expects the named check to fail: c2p_swapped_inputs, A and B of gefacmp_c2p_1 swapped in the layout, must fail both lvs and logic; pt12_hbar_cut, HBAR of gefacmp_fa_pt12_1 cut between its inverter and the gates it drives, must fail both lvs and logic; pt12_restorer_short, the carry restorer of the 12T adder drawn 10 nm short, must fail lvs.

## Cells

| cell | function | transistors | sites | area (um2) | stretch goal (um2) | Liberty |
|---|---|---|---|---|---|---|
| gefacmp_fa_mirror_1 | full adder, S = A ^ B ^ CI, CO = majority | 28 | 17 | 30.845 | 27.216 | six corners |
| gefacmp_fa_pt12_1 | full adder of pass transistors with level restorers | 12 | 12 | 21.773 | 18.144 | six corners, S and CO to 0.18 pF at tt 125 C and the ss corners |
| gefacmp_fa_cpl_1 | full adder with dual-rail inputs and outputs, S = A ^ B ^ CI, CO = majority, S_N and CO_N their inverses; only code words may be applied | 26 | 24 | 43.546 | 45.36 | six corners, with each rail pair switched as one |
| gefacmp_c2r_1 | C-element: Q rises when A and B are high, falls when both are low, and is low while RESET_B is low | 16 | 11 | 19.958 | 14.5152 | six corners, with the shortest reset pulse |
| gefacmp_c2p_1 | asymmetric C-element: Q rises when A and B are high and falls when A is low | 10 | 8 | 14.515 | 12.7008 | six corners |

The area is that of the cell boundary, from the `signoff run` of CI, and the stretch goal is the specification's, which `signoff` reads at the bounding box (the boundary with the NWell and rail overhang). The 12T adder misses its stretch area goal (18.144 um2), because its crossing nets need three Metal1 tracks and Metal2 in the channel. Its outputs are driven through pass devices. With ideal sources on its inputs their settled highs stand at 92.6 to 95.4% of VDD, and its restorers draw 17 to 47 uA from an input whenever H or CO is high (doc/gefacmp_levels.rst, written by `make lib`). A real driver gives way under that current, and the currents add up along a carry chain: a rising carry from an inv_1-sized driver stands at 72% of VDD after one cell at tt 1.20 V 27 C and lower after each cell that follows, so the cell does not ripple at the typical corner (the listed miss of tests/test_char_sim.py above, and a finding in signoff/pending). The CPL adder meets its stretch goal at the boundary (43.546 against 45.36 um2), but not at the bounding box (52.68 um2), which no cell over 20 sites can meet; signoff/pending holds that as a 'tool:' row. Its outputs are restored and settle at 0.00% and 100.00% of VDD in every state at every corner (doc/gefacmp_levels.rst). In a five-bit propagate chain of extracted cells (tests/test_cpl_chain.py) its carry takes 152 ps at tt 1.20 V 27 C and 265 ps at ss 1.08 V -40 C, against 108 ps and 173 ps for the kit composition, because each rising internal carry node is charged through an nMOS pass device that stops a threshold below VDD and is finished by its keeper; that is a listed miss and a finding in signoff/pending, and the 5-bit bench is to judge its rows. The C-elements miss their stretch area goals (14.5152 and 12.7008 um2), because their hold devices read an inverter of their own, apart from the output inverter, so that neither the hold nor the shortest reset pulse depends on the load on Q; signoff/pending gives the figures. On the paper's 5-bit ripple bench, where every cell is extracted from its layout, the kit's cells included (doc/study.rst), the mirror and CPL adders meet their binding rows at every corner but lose to the kit's own composition: their carry delay is 1.45 to 1.52 and 1.52 to 1.62 times the kit chain's, and their power-delay product over the whole walk 1.10 to 1.16 and 1.63 to 1.72 times. A chain of 12T adders does not ripple at any corner. The Liberty files lib/gefacmp_CORNER.lib cover tt at 1.20 V and ss at 1.08 V, each at -40, 27 and 125 C (doc/characterisation.rst). The other cells of the first release are listed in signoff/pending until they are drawn.

## Block

gefacmp_dr_add4 (doc/block.rst) is a 4-bit dual-rail adder of four gefacmp_fa_cpl_1 with input and output completion by kit OR gates and trees of gefacmp_c2r_1, output rails of gefacmp_c2p_1, and a bank of 4-bit ripples of the mirror and 12T adders. `make block` places and routes it with OpenROAD-flow-scripts on the ihp-sg13g2 platform, fails unless the final database holds every instance of block/gefacmp_dr_add4.v with its master and nets, lists the cells that the flow added and prints the routed wire capacitance of go and of every CPL output. The `routed` check of `signoff run` passes it with every drawn cell. Its Icarus testbench (`make block-sim`) runs all 512 input words through the four-phase protocol in four orders, timed by an SDF from the Liberty files, with no wrong value and no output bit with both rails high at tt and ss. The transistor-level dual-rail bench, which is to judge the matched delay with the routed wire load, is not built yet.

## Layout

| path | contents |
|---|---|
| cells/NAME/NAME.cdl | schematic, written by hand |
| cells/NAME/NAME.tcl | Magic layout script |
| cells/NAME/NAME.v.in | Verilog function |
| cells/NAME/NAME.toml | characterisation description: inputs, outputs, functions, complementary input pairs, next state and pulses of a C-element, outputs driven through pass devices, settling time |
| layout/ | row frame, shapes and pins shared by the layout scripts; LEF and pin access scripts |
| char/ | the characteriser, which writes Liberty, and the Verilog generator |
| benches/ | the 5-bit ripple bench rca5, which `signoff run` executes at every corner, and the generator of the study's tables |
| block/ | structural Verilog, flow configuration and testbench of the routed block gefacmp_dr_add4, and the checks of `make block` |
| lef/, lib/, verilog/ | committed views, rebuilt by `make views` |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/faults/ | planted faults, each a patch that a `[[fault]]` entry of signoff/gefacmp.toml applies to a copy |
| doc/characterisation.rst | how the Liberty files are made, and their accuracy |
| doc/block.rst | the routed block, its flow, checks and results |
| doc/study.rst | every adder against the kit's composition on the 5-bit ripple bench, with its tables in doc/rca5_tables.rst |
| doc/design_review.rst | design review findings and what covers each |

## Targets

| target | does |
|---|---|
| setup | installs the Python packages of requirements.txt |
| layout | GDS and .mag of each cell in build/gds and build/mag; `make CELL=NAME layout` draws one |
| lef | LEF of each cell in build/lef, refused when Metal2 to Metal5 come nearer a rail than a power grid's via stacks allow |
| pins | pin access of every committed LEF by OpenROAD's router, at all seven offsets of the 0.42 um Metal2 tracks, in four orientations, after refusing any obstruction that shares area with a pin of its own layer |
| extract | extracted netlists in build/extracted, by `signoff extract`, of every cell and of the kit cells that the chain tests use |
| lib | Liberty of every cell at each corner in build/lib, from ngspice on the extracted netlists; `THREADS=N` runs N at once |
| verilog | Verilog of each cell in build/verilog, with specify delays from the typical Liberty |
| block | the routed block in build/block (6_final.odb, 6_final.gds, 6_final.spef), from build/lef, build/gds and build/lib; `THREADS=N` gives the flow N threads |
| block-sim | the block's Icarus testbench at tt and ss in build/block_sim |
| views | copies build/lef, build/lib and build/verilog over lef/, lib/ and verilog/ |
| signoff | `signoff run signoff/gefacmp.toml` |
| study | the study's tables in build/study/rca5_tables.rst, from the last `signoff run` |
| study-check | `study`, then fails unless every figure lies within 1% of doc/rca5_tables.rst |
| test | pytest over tests/ |

Every target writes under build/ except `views`, so the `[[rebuilt]]` check of `signoff` compares a fresh build with the committed views.
