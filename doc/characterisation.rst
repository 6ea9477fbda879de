Characterisation
================

The Liberty files in lib/ are made by char/, gefacmp's characteriser, from ngspice 45 runs on the kit's PSP models. Each cell is simulated from the very netlist that ``signoff extract`` writes to build/extracted, with the model section of cornerMOSlv.lib that its corner names (mos_tt or mos_ss), so that the ``arcs`` check of signoff run simulates the same circuit. ``make lib`` writes build/lib/gefacmp_CORNER.lib for the six corners of the locked limits, and ``make views`` copies them over lib/.

Each cell is described in cells/NAME/NAME.toml by its inputs, outputs and functions in Liberty notation, and by ``settle_ns``, the time an output needs to settle after its input ramp at the heaviest load and the slowest corner.

.. code-block:: toml

   inputs = ["A", "B", "CI"]
   outputs = ["S", "CO"]
   settle_ns = 8

   [function]
   S = "A ^ B ^ CI"
   CO = "(A & B) | (CI & (A | B))"

Stimulus
--------

One ngspice process characterises one cell at one corner. A copy of the cell walks through every input edge of its truth table exactly once: from all inputs low, each input is toggled once from each of the 2\ :sup:`n` input states, an Eulerian circuit of the input cube, so that every edge is a measured arc or event and no window is spent settling side inputs. The three-input adders take 24 edges and a settling window at the start.

Every input is driven by its own ideal source with a straight ramp, whose 20% to 80% time is the index slew. The walk is repeated for each of the 49 points of the kit's grid, the slews 0.0186 ns to 2.5074 ns by ``alterparam`` and ``reset``, and the loads 0.001 pF to 0.3 pF by ``alter`` on a capacitor at each output. Each edge owns a window of its ramp plus ``settle_ns``.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Integration
     - Gear, reltol=1e-3, chgtol=1e-16, trtol=0.5
   * - reltol of a cell with pass outputs
     - 1e-4 up to a slew of 1.3 ns, 1e-5 above
   * - Step limit
     - one fiftieth of a window
   * - Threads
     - one for each ngspice process, ``make lib THREADS=N`` processes at once
   * - Run folder
     - build/char/CELL/CORNER/{arcs,leakage,pulse,quiet}, with the deck, its .spiceinit and the log

Measurement
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is taken
   * - Delay
     - from the input at 50% of the supply (the middle of its ramp) to the output's first 50% crossing in the expected direction after the window starts
   * - Transition
     - 20% to 80% of the supply, between the output's first crossings of the two in the expected direction after the window starts
   * - Internal energy
     - the supply's charge over the window times the supply, less the static supply leakage of the node before the edge up to the input's 50% point and of the node after it from there on, less C times VDD squared for each output that rises and is not a pass output; where two outputs switch on one edge, each output's table holds half
   * - Pin capacitance
     - charge into the pin over the window, less the steady current that the pin draws at rest in the nodes before and after the edge, divided by the supply; ``capacitance`` is taken at the fastest slew and the lightest load, the conditions under which the ``arcs`` check of signoff run takes its charge
   * - Leakage
     - an operating point in each of the 2\ :sup:`n` input states, summing V times I over the supply and every input source, so that gate current drawn from the input drivers counts

The leakage run comes first, and its operating points give each output's level at rest in every node. A level further than 10% of the supply from its rail is a lost swing and stops ``make lib``, since char writes no Liberty for a reduced swing. Every window must end with each output within 2% of the supply of its level at rest, and every switching output must cross 20%, 50% and 80% in order inside its window. A failed measure, a truncated output, a missing index point, an unparsed number or a ngspice error stops ``make lib``, and the message names the point, the window and the run folder.

Liberty
-------

The header follows the kit's: units of ns, pF, V, uA and pW, the 7 by 7 grid of slews and loads, 50% delay and 20% to 80% slew thresholds, and the corner's process, voltage and temperature as operating conditions.

.. list-table::
   :header-rows: 1

   * - Group
     - Contents
   * - timing
     - one arc for each input, output and side state that sensitises it, with its ``when`` and ``sdf_cond``, and one arc without a condition that holds at each grid point the slowest side state; its sense is non_unate where the states disagree
   * - internal_power
     - one for each input and side state, and one without a condition that holds their mean; at an input pin, one for each side in which its edges move no output
   * - leakage_power
     - one for each node (input state, and the held state where the inputs leave it open); ``cell_leakage_power`` is their mean
   * - pulse
     - ``min_pulse_width`` of each pin that the description names, over the input slew
   * - input pin
     - ``capacitance`` is the mean of rise and fall, each taken at the fastest slew and lightest load over every side state; the ranges span every side state and load at the fastest slew
   * - output pin
     - function, ``min_capacitance`` 0.001 pF and ``max_capacitance`` 0.3 pF, or the end of a pass output's load index

The Verilog view's specify block is generated from the typical Liberty (tt_1p20V_27C). Each arc becomes a path, conditional where the arc has a ``when`` and ``ifnone`` for the arc without one, and its rise and fall delays are the tables' values at an input slew of 0.0966 ns and a load of 0.0234 pF.

State-holding cells
-------------------

A C-element's description adds a ``[state]`` table, the next state of one internal node in terms of the inputs and the node itself, and names that node as an output's function. ``[pulse]`` names an input whose shortest pulse the Liberty must state, with the level that the pulse goes to.

.. code-block:: toml

   inputs = ["A", "B", "RESET_B"]
   outputs = ["Q"]
   settle_ns = 8

   [state]
   IQ = "RESET_B & ((A & B) | (IQ & (A | B)))"

   [function]
   Q = "IQ"

   [pulse]
   RESET_B = "low"

A node of such a cell is its input vector together with the state that the inputs leave, and only the nodes that can be reached from all inputs low are characterised: 10 for gefacmp_c2r_1 and 5 for gefacmp_c2p_1. The nodes and their input edges do not form an Eulerian graph (the node with A, B and RESET_B high is entered five ways and left three), so the walk takes every edge from the node it stands on while one is left, and otherwise takes the shortest way through edges already measured to the nearest node that still has one. gefacmp_c2r_1 walks 43 edges, 13 of them repeats, and gefacmp_c2p_1 walks 14 with 4 repeats. A repeated edge is checked for its levels and crossings like any other, and only its first run enters the tables.

The side of an arc is the other inputs, and also the state where those inputs leave it open. A rising on gefacmp_c2r_1 moves Q only from Q low, so the arc's ``when`` is ``B&RESET_B&!Q``, while RESET_B with A and B high moves Q both ways and needs no state in its ``when``. Each such arc holds only the tables of the edges it allows, a rise or a fall or both, and the arc without a condition holds the slowest of them at each grid point. The Liberty gives the state as a ``statetable`` with one row for each input vector (L, H or N for a hold) and an internal pin of the node's name, as the kit's clock gates do. The specify path of an arc that moves Q one way only repeats its one delay for the other edge, which never occurs under its condition.

Leakage is given for every node. A node whose inputs set the state is solved at its operating point. A held node is reached by a DC sweep of one input from a node whose inputs set the state (A held high while B is swept from high to low leaves Q high), since each point of a sweep starts from the last.

The shortest reset pulse is found by bisection in one ngspice run for each cell and corner, ten steps from zero to the ramp plus 2 ns, at each of the seven slews and from each held node in which a pulse leaves a change (RESET_B with Q high and A unlike B). The pulse is two straight ramps of the index slew whose 50% points lie the pulse width apart, from two sources in series, so that a pulse shorter than its ramps is still a pulse. It counts as working when Q ends on the far side of half the supply 2 ns after the return ramp. The ``min_pulse_width`` table states 1.1 times the shortest working pulse over the held nodes, so that a pulse 30% shorter lies below the shortest that works. Q carries 1 fF, because the hold stacks of both C-elements read an inverter of their own, so that the pulse and the hold do not depend on the load on Q. The Verilog view gives the typical table's value at 0.0966 ns as ``$width``.

Recovery and removal of RESET_B are not written. No clock samples it, and its release is an arc of its own (RESET_B rising to Q rising with A and B high), which the Liberty holds.

Edges that move no output (an input that changes while the state holds) are not taken from the walk. The charge of a node that the edge leaves floating, such as the stack below RESET_B while the reset is held, depends on what came before it, and the walk's history gave up to six times the energy that the same edge draws from a cell at rest. These edges are simulated again one by one, each from the operating point of its node, or one edge after a set node where the state is held, with 2 ns after the ramp, and their leakage is taken off as for the arcs.

Pass-transistor cells
---------------------

``pass_outputs`` names the outputs that are driven through pass devices from the inputs rather than from the supply. gefacmp_fa_pt12_1 names S and CO.

.. code-block:: toml

   inputs = ["A", "B", "CI"]
   outputs = ["S", "CO"]
   settle_ns = 16
   pass_outputs = ["S", "CO"]

Such an output falls through a pMOS only to about the threshold, and its restorer, a long nMOS with its gate on VDD, takes it the rest of the way. At 0.3 pF that tail outlasts any window of reasonable length: CO of gefacmp_fa_pt12_1 falling from CI needed 14 to 26 ns after the edge to come within 2% of VSS at 0.3 pF, measured on the extracted cell with ideal sources at four corners. The load index of a cell with pass outputs therefore ends at the largest load at which every window of every slew crosses 20%, 50% and 80% and settles, and ``max_capacitance`` of its outputs is that load. A crossing that ngspice never finds (its measure reports the time out of interval) ends the index at that load, while every other error still stops the run, and an index that would end before the smallest load stops it too. ``make lib`` prints where each index ends and why. With ``settle_ns`` of 16 the index of gefacmp_fa_pt12_1 ends at 0.18 pF at tt_1p20V_125C and at the three ss corners, and holds all seven loads at the other two.

A pass output's load is charged by an input's driver, so its internal energy keeps the load's C times VDD squared that the supply never gave. The restorers conduct against a pass device whenever H or CO is high, so that the cell draws tens of microwatts at rest through its input pins. The leakage of each node sums V times I over the supply and every input source, as the ``arcs`` check of signoff run does, and the charge of an input edge has that steady current taken off, for the node before the edge up to its 50% point and for the node after it from there on. Without that, 40 uA over a 16 ns window would add about 500 fF to a pin of 5 fF.

An input that reaches an output through a pass device charges that output's load, so its charge grows with the load: the rise of A at ss_1p08V_m40C draws 0.75 fF at one side state and 178 fF at 0.18 pF in another. ``capacitance`` is taken at the fastest slew and the lightest load, and the ranges hold the extremes over every side and load of the index.

``make lib`` also writes build/lib/gefacmp_levels.rst, which ``make views`` copies to doc/gefacmp_levels.rst and ``[[rebuilt]]`` holds to a fresh build. It gives the lowest settled high and the highest settled low of every output of every cell at every corner, and for each cell with pass outputs the power at rest of every node from the supply and from the inputs, with the current into each input pin.

Dual-rail inputs
----------------

A cell with complementary inputs lists every input pin in ``inputs`` and names each complement with its true input in ``[pairs]``. Its functions are written in the true inputs.

.. code-block:: toml

   inputs = ["A", "A_N", "B", "B_N", "CI", "CI_N"]
   outputs = ["S", "S_N", "CO", "CO_N"]

   [pairs]
   A_N = "A"
   B_N = "B"
   CI_N = "CI"

Only code words are applied, so the walk, the nodes, the leakage states and every ``when`` run over the true inputs: three pairs give 8 states and 24 edges. Each complement has a source of its own, which in every deck is the exact complement of its true input's source, with the same time points and the other rail. Both rails of a pair therefore ramp together with the same ramp and cross 50% at the same time. A pair that names an output or no input of the cell, a pin paired twice and a pin paired with itself each stop ``make lib``, and so does a ``[state]`` with pairs, because the leakage deck sweeps a single source into a held state.

Each window measures the charge of both rails of the input that moves. The capacitance of a pin is the charge of its own source over the supply while its pair switches with it, less the steady current of that source at rest, and the rise of a complement is taken on the fall of its true input. The ranges span every side state and load at the fastest slew, as for every input pin.

The arcs of a complement hold the tables of its true input's edges with the opposite sense, since both rails move in the one simulated edge and share its 50% point, so a positive_unate arc from A is negative_unate from A_N. The internal power of an output repeats the tables of the true input for its complement, because the supply energy of that edge cannot be split between the rails, and a power tool that weights related pins by their activity still gives the edge's energy once per output edge. The energy of an edge that moves no output is given at the true input alone, so that a pair's edge is not counted twice by a tool that adds input pin energy per toggle. ``COMPLEMENT_ARCS`` in char/results.py leaves out the arcs and output internal power of every complement when it is set to False, and their capacitance stays. The Verilog view gives a specify path for every arc that the Liberty holds, from either rail.

tests/cases/char/cpl_xor.spice is a dual-rail CPL XOR whose A and A_N reach the internal nodes through pass devices, with wider devices on A_N. Its charges at tt_1p20V_27C agree with a second simulation (tests/cases/char/cpl_xor_charge.sp, Gear with reltol=1e-4 and a 2 ps step limit) within 3% for both rails, both edges and both side states, at 1 fF and 300 fF. The rails differ by more than 10% and the rise and fall of each rail by more than 50%, so a swapped rail or edge fails the test.

Accuracy
--------

Every conditional delay and transition table of the five cells, 89,712 entries over the six corners, was compared with a reference walk of the same deck at every slew and load, with reltol=1e-6 and every other setting unchanged. On the slowest ramp of gefacmp_fa_pt12_1 at ss_1p08V_125C that reference lies within 0.1 ps of one with reltol=1e-7 and a 1 ps step limit. These were one-off runs made while choosing the settings, and CI does not repeat them.

.. list-table::
   :header-rows: 1

   * - reltol
     - Entries past 5% or 2 ps
     - Worst share of 5% or 2 ps, restored outputs
     - Worst share of 5% or 2 ps, pass outputs
   * - 1e-3 for every cell
     - 12 on gefacmp_fa_pt12_1, and the two dips below
     - 0.60 (1.5 ps of 49.9 ps)
     - 2.47 (4.97 ps against 9.90 ps)
   * - chosen, as in the settings under Stimulus
     - the two dips below
     - 0.60
     - 0.33 (0.93 ps of 55.96 ps)

An output driven through pass devices edges slowly and follows its input's ramp, so a millivolt of error in its level moves its crossings by picoseconds. A rising with B high and CI low moves S of gefacmp_fa_pt12_1 from its settled high at 0.001 pF and the slowest slew at ss_1p08V_125C in 4.97 ps at reltol=1e-3, 8.32 ps at 1e-4 and 9.56 ps at 1e-5, against 9.90 ps in the reference. A step limit does not mend it, since reltol=1e-3 with a 21 ps limit gave 7.12 ps. The restored outputs of the other cells keep reltol=1e-3, since their worst share of 0.60 does not call for 1e-4, which takes 1.7 times as long on the mirror adder at ss_1p08V_m40C.

Two transitions of gefacmp_fa_cpl_1 at 0.001 pF read otherwise in the reference. CO_N at tt_1p20V_27C and 0.174 ns, with A rising, B low and CI high, and CO at ss_1p08V_27C and 2.5074 ns, with A falling, B high and CI low, dip during the input ramp to less than a millivolt below 80% of the supply and recover before their edge. The reference takes those transitions from the dip (235 ps and 1101 ps), while at reltol=1e-3 the outputs stay above 80% and the Liberty takes them from the edge (34 ps and 55 ps).

At ss_1p08V_m40C the supply energy and the input charge of every window that carries over a twentieth of the largest at its index point agree with the reference within 3.0% and 2.5% (gefacmp_c2p_1 at the fastest slew), and within 0.7% and 0.2% on gefacmp_fa_pt12_1, which gave 3.9% and 1.2% at reltol=1e-3. The signoff run of CI compares every table with a fresh ngspice run at one grid point and at any sharp bend, within 5% or 2 ps.

trtol and the loads in turn on one copy were chosen on the mirror adder at ss_1p08V_m40C against a reference with reltol=1e-4 and a 5 ps step limit, at the slews 0.0186, 0.3294 and 2.5074 ns and all seven loads.

.. list-table::
   :header-rows: 1

   * - Settings
     - Worst delay error
     - Worst transition error
     - Worst energy error
     - Worst charge error
     - Time, three slews
   * - chosen: trtol=0.5, a step limit of a fiftieth of a window, loads in turn
     - 0.3%
     - 2.4% (2 ps of 84 ps)
     - 1.6%
     - 1.1%
     - 35 s
   * - trtol=1, seven copies side by side
     - 0.4%
     - 2.9% (2.8 ps of 96 ps)
     - 2.4%
     - 1.9%
     - 49 s
   * - default trtol, seven copies side by side, the edges of pin A alone
     - 3.5%
     - 34% (25 ps of 73 ps)
     - 13%
     - 12%
     - 14 s

tests/test_char_sim.py holds one delay and one leakage figure of the committed typical Liberty against a second simulation of its own deck (tests/cases/char/mirror_carry.sp, Gear with reltol=1e-4 and a 2 ps step limit). CI to CO of the mirror adder with A high and B low, at 0.0966 ns and 0.0234 pF, must agree within 2%, which is less than half the 9% between the rising and falling edges, and the leakage with A and CI high within 1%.

The same file holds gefacmp_fa_cpl_1 to tests/cases/char/cpl_carry.sp, with the same settings, at tt_1p20V_27C. CI to CO with A high and B low, at 0.0966 ns and 0.0234 pF, agrees within 2% on both edges (0.2690 ns rising and 0.1971 ns falling in the Liberty, 0.2691 ns and 0.1969 ns in the deck), and the arc from CI_N holds the same tables with the opposite sense. The pair-driven charge of CI and CI_N, at the fastest slew in every side state and at 1 fF and 300 fF, agrees within 3% with the Liberty's capacitance and its ranges (CI 9.77 fF against 9.80 fF), and the leakage with A high, B low and CI high within 1%.

Under the slowest ramp at 0.001 pF, the same file holds three delays to S of gefacmp_fa_pt12_1 to tests/cases/char/pt12_slow_ramp.sp, Gear with reltol=1e-6 and a 5 ps step limit, within 5% or 2 ps: A rising with B high and CI low and B rising with A high and CI low at ss_1p08V_125C, and CI falling with A and B high at tt_1p20V_m40C (9.56, 21.8 and 44.3 ps in the Liberty, 9.75, 22.06 and 44.36 ps in the deck). The rising edge of S lies over 1 ns from the falling one in the first two, so a swapped edge fails.

Run time
--------

Loads were first simulated as seven copies of the cell side by side. Every copy then follows the union of all copies' time points, and a walk of the mirror adder at ss_1p08V_m40C took 110 to 116 s with six corners running at once on 8 cores. With the loads in turn on a single copy it takes 86 s on one otherwise idle core. In CI on a clean clone held to 2 cores, the six corners took 77 to 92 s each and the whole ``lib`` step 249 s. A deck for each related pin, with settling windows between side states, would have cost about 140 s a corner, estimated from runs at three slews. The ``lib`` step prints each slew as it finishes and each cell and corner's wall time.

With the two C-elements, CI on a clean clone of the change that added them, held to 2 cores, took 488 s for the ``lib`` step (532 s in the run after it): each corner took 76 to 83 s for the mirror adder, 68 to 76 s for gefacmp_c2r_1 (of which about 15 s is the pulse search) and 12 to 13 s for gefacmp_c2p_1.

With the 12T adder, CI on a clean clone of the change that added it, held to 2 cores, took 581 s for the ``lib`` step: each corner took 27 to 33 s for gefacmp_fa_pt12_1, whose 12 transistors and 16 ns windows cost less than the mirror adder's 28 transistors and 8 ns windows, since the quiet end of a window costs few steps, and 73 to 84 s for the mirror adder, 66 to 75 s for gefacmp_c2r_1 and 11 to 13 s for gefacmp_c2p_1.

With the CPL adder, CI on a clean clone of the change that added it, held to 2 cores, took 864 s for the ``lib`` step: each corner took 87 to 100 s for gefacmp_fa_cpl_1, whose 26 transistors walk 24 edges of its three rail pairs in 16 ns windows, and 73 to 88 s for the mirror adder.

With the tighter reltol of pass outputs, CI on a clean clone of that change, held to 2 cores, took 971 s for the ``lib`` step: each corner took 52 to 62 s for gefacmp_fa_pt12_1, against 27 to 33 s at reltol=1e-3, 78 to 99 s for the mirror adder, 90 to 111 s for gefacmp_fa_cpl_1, 66 to 83 s for gefacmp_c2r_1 and 12 to 15 s for gefacmp_c2p_1.

The step's budget is 20 minutes on 2 cores for nine cells at six corners. Five cells take 16.2 minutes. The four cells still to come, scaled from the cells drawn by transistors and input edges (the completion detector's four inputs walk 64 edges against a full adder's 24), and with the 9T adder's pass outputs costing twice as much as at reltol=1e-3, as the 12T adder's do, bring the nine cells to about 34 minutes, so the budget is not yet met. Accuracy was not traded for it, since the restored outputs already reach 0.60 of what the ``arcs`` check allows and the pass outputs miss it at reltol=1e-3.
