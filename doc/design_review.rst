Design review
=============

Each finding of the five reviews of the plan (DR-1 to DR-30), and each case of the second review, is listed with the test or run that covers it. A finding whose part is not built yet names the row of signoff/pending that holds it open. "signoff run" is ``signoff run signoff/gefacmp.toml`` as CI runs it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 30

   * - Finding
     - Failing case
     - Rule taken into the design
     - Covered by
   * - DR-1
     - CI of bit 0 returns to a spacer while A0 and B0 are valid and go is high, so both rails of the carry set.
     - Each output rail's gefacmp_c2p_1 is enabled by go and not the other rail's Q. The dual-rail bench returns spacers one bit at a time in several orders and counts invalid words in both phases.
     - gefacmp_dr_add4 (block/gefacmp_dr_add4.v) enables each output rail's gefacmp_c2p_1 by a sg13g2_nor2b_1 of go and the other rail's Q. tests/test_block_sim.py runs the block's Icarus testbench at two corners over all 512 words in four return orders and counts wrong values and both-rails-high bits in both phases (none), and applies tests/faults/dr_add4_no_other_rail.patch, which gives one rail go alone, and the testbench fails on it with both rails high in the return phase. The transistor-level bench is not built yet: ``release:bench:dualrail4``, ``gefacmp:spec:dualrail_invalid``.
   * - DR-2
     - The block named core cells that had no views, so it could never route.
     - The first block uses kit OR gates, gefacmp_c2r_1 trees and a bank of mirror and 12T adders. Each core cell joins the block when it is drawn.
     - gefacmp_dr_add4 uses kit OR gates, trees of gefacmp_c2r_1 and a bank of mirror and 12T ripples, and the ``routed`` check of signoff run passes it with all five central cells as now drawn (DRC clean, LVS matched). The later core cells are not drawn yet and join the block when they are.
   * - DR-3
     - Chains, buffers and loads shared one supply, and the CPL rails overlapped.
     - The middle cell of each chain has its own supply source, each chain its own buffers, each CPL rail its own ideal source and inverter pair.
     - The ``rca5`` bench of signoff run (benches/rca5.py) gives the middle cell of each chain its own supply source and a zero-volt source on its ground and on every signal pin, each chain its own drivers and loads, and each CPL rail its own complementary source and inverter pair. The bench stops when the currents into the middle cell do not balance to 0.1% of its supply current, so a pin that bypasses its source cannot go unseen. tests/test_rca5_measure.py reads the decks: the middle cell on its own supply and behind its sources, two inverters on every input and every load, and each CPL rail the complement of its true rail in every vector.
   * - DR-4
     - Pass cells lose swing on both sides, so slews, arcs and binding swing rows cannot be met.
     - Both levels are measured in every state and corner. Reduced-swing cells state ``levels`` and go into a second Liberty file per corner.
     - ``make lib`` takes each output's level at rest in every node from an operating point and stops on a level further than 10% of VDD from its rail (tests/test_char_measure.py holds both sides of the limit); every window must then end within 2% of VDD of that level. It writes the lowest settled high and highest settled low of every output at every corner to doc/gefacmp_levels.rst, which ``[[rebuilt]]`` of signoff run holds to a fresh build. gefacmp_fa_pt12_1 keeps its swing at all six corners with ideal drivers: its lowest high is 92.6% of VDD (S at tt_1p20V_m40C) and its highest low 0.02%, so it needs neither ``levels`` nor the second Liberty file, and the ``logic`` check finds every output within 10% of its rail. tests/test_char_sim.py holds CO's high at ss_1p08V_m40C (94.6%) to a second simulation within 0.05% of VDD. Inside a chain it loses its carry high: with A high and B low at every bit, a rising carry driven by two inverters of inv_1 size through five extracted cells stands at 72%, 52% and 6% of VDD after one, two and three at tt_1p20V_27C, because every carry restorer draws its current through the pass devices and the driver ahead of it. tests/test_char_sim.py holds this as a listed miss (an expected failure that CI reports), and ``release:cell:gefacmp_fa_pt12_1`` names it; on the rca5 bench of signoff run its chain gives 84 to 168 wrong bits of 570 at the six corners, and its stretch swing rows read a lowest high near 0% and a highest low of 85 to 88% of VDD, which ``gefacmp:spec:pt12_errors`` holds open as a finding. The binding swing rows of the mirror, CPL and kit chains are met at all six corners, every settled level within 0.02% of VDD of its rail. The 9T adder is not built yet: ``release:cell:gefacmp_fa_pt9_1``. gefacmp_fa_cpl_1 restores every output through an inverter: the ``logic`` check of signoff run, with the cell's ``legal`` rail pairs, finds its outputs within 10% of a rail at all six corners, and doc/gefacmp_levels.rst gives 0.00% and 100.00% of VDD for S, S_N, CO and CO_N in every state at every corner, so it needs neither ``levels`` nor the second Liberty file. The mirror adder restores both levels: the ``logic`` check of signoff run finds its outputs within 10% of a rail at all six corners, and ``make lib`` stops unless every output ends every window within 2% of its rail at every index point and corner (tests/test_char_measure.py holds the limit from both sides).
   * - DR-5
     - Input capacitance of a pass-through pin was taken at the largest load.
     - ``capacitance`` is measured under the conditions of signoff's capacitance deck, with both extremes in the ranges.
     - For the mirror adder, whose inputs reach only gates, the ``arcs`` check of signoff run finds each pin's capacitance within its factor of charge over swing at all six corners, and the ranges span every side state and load (tests/test_char_results.py). Every input of gefacmp_fa_pt12_1 reaches an output through a pass device. Its ``capacitance`` is taken at the fastest slew and 1 fF, the conditions of signoff's own decks, less the steady current that the restorers draw through the pin, and the ``arcs`` check finds it within its factor at all six corners (A at tt_1p20V_27C: 5.40 fF written, 0.04 to 9.17 fF in signoff's runs). The ranges hold the charge at every side and load of the index, up to 178 fF for A rising into 0.18 pF at ss_1p08V_m40C. tests/test_char_results.py holds the steady-current correction to a hand calculation. A, A_N, CI and CI_N of gefacmp_fa_cpl_1 reach internal nodes through pass devices, but its outputs are restored, so their charge moves with the side state more than with the load. Each rail's ``capacitance`` is the charge of its own source with its pair switched as one, at signoff's conditions, and the ranges cover every side state and all seven loads (A at tt_1p20V_27C: 12.1 fF, rising 6.8 to 9.2 fF and falling 13.7 to 20.4 fF). The ``arcs`` check finds every pin within its factor at all six corners. tests/test_char_pairs_sim.py holds the pair-driven charge of a dual-rail test cell to a second simulation at 1 fF and 300 fF, and tests/test_char_sim.py holds the CPL adder's carry arc and pin capacitance to a deck of its own.
   * - DR-6
     - The benches ran the 155 C and supply rows at every corner and overran the budget.
     - One rca5 deck per corner holds every chain. The 155 C rows run at the typical corner, vmin at the typical corner and 27 C.
     - One ``[[bench]]`` entry, rca5, runs the four chains of a corner in parallel, one ngspice process and one thread each. The 155 C rows run at the typical corner only, as the locked limits say. The ``spec`` check of signoff run, which holds only this bench, took 485 s for the six corners and the 155 C point on 2 cores, beside the other checks, in the CI of this change on a clean clone, whose whole run took 1667 s (lib 786 s, tests 243 s, signoff run 591 s). The supply sweep is not built yet: ``release:bench:vmin``.
   * - DR-7
     - At low supply the nominal vector period measured slowness, not swing.
     - vmin bisects to 10 mV in one session, scales the period with the measured delay and judges settled levels.
     - Not built yet: ``release:bench:vmin``.
   * - DR-8
     - Every code word at transistor level took an hour a corner.
     - A directed list of about 24 words at transistor level; all 512 words in Icarus Verilog.
     - Not built yet: ``release:bench:dualrail4``.
   * - DR-9
     - About 1,200 characterisation decks did not fit the budget.
     - One ngspice process per cell, corner and related pin, looping over slews; ``max_capacitance`` bounds pass outputs.
     - char/ runs one ngspice process for each cell and corner, a walk through every input edge once with the slews and loads in turn, which took fewer core seconds than a process for each related pin (doc/characterisation.rst). CI prints each cell and corner's wall time. On 2 cores the ``lib`` step took 488 s for the mirror adder and the two C-elements at six corners, 581 s once the 12T adder joined them, and 864 s with the CPL adder as well, of the step's 20 minutes, so nine cells are projected to overrun the budget (doc/characterisation.rst, Run time). The outputs of gefacmp_fa_pt12_1 are pass outputs: their load index ends at the largest load at which every edge crosses 80% and settles in its window, which is 0.18 pF at tt_1p20V_125C and the three ss corners and 0.3 pF at the other two, and ``max_capacitance`` states it. tests/test_char_measure.py covers the end of the index, and tests/test_char_sim.py holds it at ss_1p08V_m40C to a second simulation in which CO settles inside the window at 0.18 pF and after it at 0.3 pF.
   * - DR-10
     - The matched-delay margin ignored wire load and could be removed by buffer removal.
     - The margin is at least 15% of the matched delay with routed wire load; delay cells are dont_touch; OpenSTA checks go against the CPL outputs.
     - block/post_synth.tcl sets dont_touch on the delay cells and their nets, and ``make block`` fails unless the final database holds them with their masters and nets (block/netlist.py, tests/test_block_netlist.py). ``make block`` prints the routed wire capacitance of go and of every CPL output (block/wirecap.py, compared with OpenSTA's reading of the same SPEF in tests/test_block_wirecap.py). The margin with that load and the OpenSTA data check are not built yet: ``gefacmp:spec:dualrail_margin``, ``release:block:gefacmp_dr_add4``, ``release:bench:dualrail4``.
   * - DR-11
     - Area and delay bounds were looser than the kit composition.
     - Area at most 47.1744 um2 (single rail) and 56.2464 um2 (CPL); carry delay at most 300 ps for restoring adders.
     - Area: the ``spec`` rows fa_mirror_area, fa_pt12_area and fa_cpl_area of signoff run pass. Delay: on the rca5 bench of signoff run, mirror_carry_delay and cpl_carry_delay are met at all six corners, at most 261.4 ps and 278.4 ps (doc/study.rst).
   * - DR-12
     - A rebuilt view was compared with itself.
     - Every Makefile target writes under build/; only ``make views`` writes lef/, lib/ and verilog/. The corners' ``lib`` entries read build/lib.
     - The ``rebuilt`` check of signoff run compares lef/, lib/ and verilog/ with build/lef, build/lib and build/verilog, which CI rebuilds from an empty build/. tests/test_verilog.py compares the committed Verilog with its source and the committed typical Liberty.
   * - DR-13
     - A fault without a build step was judged on the clean GDS; a floating cut piece stopped ngspice.
     - Each fault entry has ``build = "make CELL=NAME layout"``; the cut piece of H' keeps a diffusion connection.
     - c2p_swapped_inputs is two ``[[fault]]`` entries, c2p_swapped_inputs_lvs and c2p_swapped_inputs_logic, each applying tests/faults/c2p_swapped_inputs.patch (A and B traded in the layout script only) with ``build = "make CELL=gefacmp_c2p_1 layout"``. The ``faults`` check of signoff run finds the first caught by lvs (the devices of A and B wired differently) and the second by logic (3 of 13 steps differ at tt_1p20V_m40C). pt12_hbar_cut is two entries, pt12_hbar_cut_lvs and pt12_hbar_cut_logic, applying tests/faults/pt12_hbar_cut.patch: the Metal1 bar of HBAR stops above its Metal2 branch, so that the inverter's pMOS is cut from the gates of MN3 and MP6, and both pieces keep a diffusion (the P contact of MP3, the drains of MN2 and MN4). lvs finds 10 nets against 9 and logic finds 6 of 29 steps differ (S at 0.461 V where the model says 0 at tt_1p20V_m40C), so ngspice solved the cut cell. pt12_restorer_short applies tests/faults/pt12_restorer_short.patch, the carry restorer drawn at 0.51 um, and lvs reports its length against the schematic's 0.52 um. All three entries build with ``make CELL=gefacmp_fa_pt12_1 layout``.
   * - DR-14
     - Power of a pass cell read at its own supply pin misses the current from its input drivers.
     - The middle cell's power is the sum of V times I over all its ports, the kit chain's included.
     - In char/, the leakage of every node sums V times I over the supply and every input source, as the ``arcs`` check of signoff run does, and doc/gefacmp_levels.rst gives for gefacmp_fa_pt12_1 the power of each node from VDD and from its inputs and the current into each pin: with H or CO high the restorers draw 17 to 47 uA through an input, 18 to 103 uW, against under 11 nW from VDD. tests/test_char_sim.py holds that current at ss_1p08V_m40C to a second simulation within 1%. On the rca5 bench, every figure of power of the middle cell, the kit bit's included, sums V times I over its supply and every signal pin (doc/study.rst), and its worst settled state draws 25.6 to 53.8 uW on the 12T chain. tests/test_rca5_sim.py holds it: on the 12T chain at tt_1p20V_27C the middle cell takes 36.97 uW over all ports against 1.00 uW from its supply over the walk, and 51.46 uW against 3.40 nW in state 101, while the kit bit's pins carry -0.03% of its walk power.
   * - DR-15
     - The CPL adder draws keeper current while CI waits at a spacer.
     - Each CPL input pair is fed from the true rail and a kit inverter of it; dualrail4 reports the supply current while inputs wait.
     - Not built yet: ``release:case:cpl_spacer_wait_current``, ``release:bench:dualrail4``.
   * - DR-16
     - A PDP window that ends at CO misses the sum's energy and favours the mirror adder.
     - PDP ratios use power averaged over the whole walk, with the windowed figure beside it.
     - The PDP ratio rows of rca5 read pdp_walk_aj, the whole walk's power of the middle cell times its carry delay, with the same walk and period for every chain at a corner, and the bench prints the windowed power_window_uw and pdp_aj beside it (doc/study.rst). tests/test_rca5_measure.py holds both products to their definitions on a short walk.
   * - DR-17
     - The budget took a cell's drawn checks from a throwaway inverter and had no line for pin access.
     - The budget is redone from the first cell's measured CI with a line for pin access, which is made cheaper without dropping an offset or orientation.
     - CI prints each step's wall time. On a clean clone on 2 cores, ``make pins`` took 52 s for the mirror adder alone, 58 s once the two C-elements joined it in the same OpenROAD run, and 92 s with the 12T adder as well, with every pin accessed at seven offsets in four orientations. The whole CI of that change took 789 s. The CPL adder's change made pin access cheaper without dropping an offset or orientation: the router reads copies of the LEF files without the gate poly that Magic writes into each input pin, since every via it tries builds shapes from all that lies near it, and the step raises glibc's thread cache for the allocations that took nearly half of its time. Every chosen access point of the 1176 pins of the five cells and their kit neighbours is the same as before. On 2 cores the step took 44 s for all five cells against 134 s before, and 22 s for the 24-site CPL adder alone against 62 s. The whole CI of the CPL adder's change took 1251 s on a clean clone held to 2 cores: pins 45 s, lib 864 s, tests 147 s and signoff run 188 s.
   * - DR-18
     - The resizer may swap or buffer gefacmp cells, so the routed block is not the circuit that the benches simulate, and the 12T bank's restorer current reaches the block's supply.
     - Every gefacmp instance is dont_touch, ``make block`` fails when instances or masters differ from the structural Verilog, and the waiting current is read on the dual-rail part's supply.
     - block/post_synth.tcl sets dont_touch on every instance and on the signal nets of every gefacmp cell. ``make block`` fails unless every instance of the structural Verilog is in the final database with its master, and the pins are grouped into nets as in the source, and it lists the cells the flow added and fails on any that is not fill, decap, tie, antenna or a port buffer (block/netlist.py). tests/test_block_netlist.py covers a swapped adder, a removed instance, a buffer on a carry net, a short and an added inverter. The waiting current on the dual-rail part's supply is not built yet: ``release:case:cpl_spacer_wait_current``.
   * - DR-19
     - pdp_aj over the whole walk scaled with the vector period and was not the paper's product.
     - pdp_aj is the windowed power times the carry delay; the ratio rows use pdp_walk_aj at one corner, and energy_fj compares corners.
     - pdp_aj is power_window_uw times carry_delay_ps, the paper's product, and pdp_walk_aj is power_uw times carry_delay_ps; energy_fj, per vector over the walk, is the figure that compares corners (doc/study.rst). tests/test_rca5_measure.py holds each figure to its definition on a short walk.
   * - DR-20
     - A CI-to-CO mean over transitions that CI does not cause, such as 001 to 110, reads far below the true delay.
     - Only the 12 transitions whose new state has A unlike B and whose CI changes enter carry_delay_ps, and a test covers 001 to 110.
     - benches/walk.py counts only transitions whose new state has A unlike B and whose CI and CO change, 6 rising and 6 falling over the 57-vector walk. tests/test_rca5_measure.py holds the count, keeps 001 to 110 and 110 to 011 out of a walk that contains them, and takes CO at its last crossing after a glitch from A and B.
   * - DR-21
     - Transient settings were approved on delay and energy alone, and chgtol was larger than the charge of a node at low supply.
     - The bench's settings are held to a 2 ps Gear reference in settled levels too, on a pass-transistor chain at ss_1p08V_m40C, and vmin scales chgtol with the supply.
     - tests/test_rca5_sim.py holds the bench's settings (trapezoidal, ``chgtol=1e-16``, a 15 ps step limit) to Gear with reltol=1e-4 and a 2 ps step on the 12T chain at ss_1p08V_m40C: energy within 1% (0.016% found), every settled level within 0.5% of VDD (0.06%), and every crossing of half VDD within 2 ps or 1% (worst 0.74 of its limit). With a 100 ps limit 11 of 214 crossings missed it, so the limit was tightened, not the test (doc/study.rst, Accuracy). The supply sweep is not built yet: ``release:bench:vmin``. The characteriser's settings were held to a walk with reltol=1e-6 in every delay and transition table at every corner (doc/characterisation.rst, Accuracy), and its windows must end within 2% of a rail.
   * - DR-22
     - A long carry restorer would stretch the 12T adder's CO fall past its tables and past its 10 nm fault.
     - The CO fall of a re-sized schematic is simulated at 0.001 and 0.0234 pF at ss_1p08V_m40C before a length is taken, settle_ns and max_capacitance are recorded, and the fault shortens one device by just past 1% of its own length.
     - The 12T adder is not re-sized yet, so its restorer is still 0.52 um long and the 10 nm fault is past 1% of it: ``release:cell:gefacmp_fa_pt12_1``.
   * - DR-23
     - The sizing sweep ranked on figures that cannot see a restorer's cost and would pick the slowest cell.
     - The sweep runs at a fixed period at three corners, tabulates the worst delay and settling over all 56 transitions, keeps only points that meet every binding row at the slowest corner with a 5% margin, and ranks on energy.
     - Neither the 12T nor the mirror adder is re-sized yet: ``release:cell:gefacmp_fa_pt12_1``, ``release:cell:gefacmp_fa_mirror_1``. The rca5 bench that the sweep is to run now exists.
   * - DR-24
     - A page that names its commit never equals its rebuild, and the bench's figures exist only after signoff run.
     - A datasheet names its corner files and command with digests of what it read. The rca5 figures live on the study page, written by ``make study`` from the run, and a CI step fails when the committed tables differ.
     - ``make study`` writes doc/rca5_tables.rst from the folders of the last signoff run and names its verdict, never a commit, date or host. ``make study-check``, a step of .ci/run after the sign-off, writes them again and fails unless every number lies within 1% of the committed one and every other word is equal. tests/test_study.py holds the comparison just inside and just past 1% in both directions, a count that moves by one, and a missing point, line or figure. The datasheets are not written yet: ``release:datasheets``.
   * - DR-25
     - Two more cells would push CI past 60 minutes.
     - The budget is redone from measured per-cell costs, and drive and variant cells join CI only when a measured first-release run leaves room.
     - No drive or variant cell is drawn. .ci/run prints each step's wall time, and the CI of this change is the measured run against which the next cells are judged (doc/characterisation.rst, Run time).
   * - DR-26
     - Drive and variant cells could be drawn before the central cells route.
     - A central cell may be re-sized in place at any time; drive and variant cells wait for the same gate as the core cells.
     - No drive or variant cell is drawn. The block is placed and routed with every drawn cell (``make block``), and its transistor-level bench is not built yet: ``release:block:gefacmp_dr_add4``.
   * - DR-27
     - The first release is projected past 60 minutes of CI on 2 cores, and the plan's budget had no margin.
     - Totals are stated as measured and projected, and the time levers go in before the core cells. While a measured or projected first-release CI on 2 cores runs past 60 minutes, ``release:case:ci_budget`` names it. No cell, corner, row or index point is dropped for time.
     - ``release:case:ci_budget`` names the projection and the measured run of the five drawn cells, and that neither lever is in yet. .ci/run prints each step's wall time, and doc/characterisation.rst (Run time) gives the measured characterisation step and its projection for nine cells.
   * - DR-28
     - Under pytest-xdist's default distribution every worker would start the long simulations of its module fixtures again.
     - pytest is spread over the cores by file (``--dist loadfile``), and the rca5 bench keeps one 15 ps step limit for every chain.
     - ``make test`` runs pytest in one process, so no fixture's simulation starts twice. The rca5 bench has one step limit for every chain (``STEP`` in benches/rca5.py). Spreading pytest over the cores is the first lever of DR-27 and is not in yet: ``release:case:ci_budget``.
   * - DR-29
     - The 9T adder separates its high and low only at DC, and the locked rows named an item that the checks never write, so they covered nothing.
     - The locked list holds ``gefacmp:logic:gefacmp_fa_pt9_1/*``, ``gefacmp:arcs:gefacmp_fa_pt9_1/*`` and ``gefacmp:liberty:gefacmp_fa_pt9_1/*``. ``levels`` states a swing only at the check's own vector time.
     - The 9T adder is not built yet: ``release:cell:gefacmp_fa_pt9_1``. signoff/pending leaves out the three locked rows, because signoff has a row removed while no item fails under it. They return from the locked list once the cell is drawn.
   * - DR-30
     - A sender that powers up with one rail high leaves a completion tree without reset holding mixed inputs, so go and then ack can rise during reset.
     - The root of the input tree and of the output tree stays a gefacmp_c2r_1 on rst_n, and both the Icarus testbench and dualrail4 add a start with one input rail high during reset.
     - Every C-element of both trees of gefacmp_dr_add4 is a gefacmp_c2r_1 on rst_n (block/gefacmp_dr_add4.v), so in_done and ack are held low throughout reset. The Icarus testbench still starts from spacers: ``release:case:power_up_rail_high``. dualrail4 is not built yet: ``release:bench:dualrail4``.

Cases of the second review
--------------------------

The three cases were found by reading the plan and the specification. The first and third concern the rca5 bench, which now runs in signoff run; the second concerns the block, which is not built.

.. list-table::
   :header-rows: 1
   :widths: 8 40 22 30

   * - Case
     - Case as it held for the plan
     - Same as
     - State
   * - 1
     - With A, B and CI high the 12T adder holds CO high through a pMOS from an input while its restorer pulls it low, so the steady current comes from an input driver and the middle cell's own supply reads nanowatts.
     - DR-14
     - tests/test_rca5_sim.py: in state 101 the 12T middle cell draws 51.46 uW over all ports against 3.40 nW from its supply at tt_1p20V_27C, and the rca5 bench reads every figure of power over all ports, so ``pt12_leakage_worst_vs_kit`` reads 2,000 to 730,000 at the six corners.
   * - 2
     - With A and B valid and unequal and CI at a spacer, both CPL carry nodes are pulled low and both keepers conduct for as long as CI waits.
     - DR-15
     - Not built yet: ``release:case:cpl_spacer_wait_current``.
   * - 3
     - Power averaged over the CI-to-CO delay misses the mirror adder's sum energy, which falls after CO, so its PDP ratio reads low.
     - DR-16
     - The PDP ratio rows of rca5 read pdp_walk_aj, whole-walk power times carry delay with the same walk and period for every chain at a corner (doc/study.rst). Its windowed product would read 0.84 to 0.86 times the kit's, against 1.10 to 1.16 for the whole walk.
