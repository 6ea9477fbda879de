Study
=====

The study repeats the 5-bit ripple bench of "Novel Pass-transistor Logic based Ultralow Power Variation Resilient CMOS Full Adder" (Guduri and Islam, Section V.1 and Fig. 8) on extracted netlists in SG13G2, with every drawn adder set beside the kit's own composition. The bench is ``rca5``, a ``[[bench]]`` entry of signoff/gefacmp.toml that ``signoff run`` executes at the six corners and at 155 C on the typical corner (the paper's upper temperature, Section V.5). ``signoff`` extracts every cell of the bench from its layout, the kit's cells included, so both sides of each comparison are extracted by the same commands.

Bench
-----

benches/rca5.py writes one deck for each chain and runs the four chains (mirror, 12T, CPL and kit) in parallel, one ngspice process and one thread each, in a folder of their own under the run's folder. Each chain is five cells in a ripple, and bit 2, the middle cell, is measured.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Circuit
   * - Drivers
     - Every input (A0 to A4, B0 to B4 and the chain's CI) comes from an ideal source with 20 ps edges through two cascaded sg13g2_inv_1. Each rail of the CPL chain has its own complementary source and inverter pair, so the rails never overlap.
   * - Loads
     - Each S, the CPL chain's S_N, and the last carry (and its complement) drive two cascaded sg13g2_inv_1.
   * - Middle cell
     - Its own supply source, a zero-volt source on its ground and on every signal pin. Its power is the sum of V times I over all of its ports, so the current that a pass cell draws from its input drivers is counted.
   * - Kit chain
     - Each bit is H and S from two sg13g2_xor2_1, G from sg13g2_and2_1, CO_N from sg13g2_a21oi_1 on H, CI and G, and CO from sg13g2_inv_1. The middle bit's five cells share its supply source, and its zero-volt sources sit on the bit's A, B, CI, S and CO.
   * - Walk
     - 57 vectors that apply each of the 56 ordered transitions between the middle cell's eight input states once (an Euler circuit, benches/walk.py). The other bits hold A high and B low, so the chain's CI reaches the middle cell through two cells and its CO reaches the last carry through two more.
   * - Period
     - 2 ns at tt and 3 ns at ss, the same for every chain at a corner.
   * - Settled states
     - After the walk, an operating point in each of the eight states of the middle cell gives its leakage over all ports.
   * - Integration
     - Trapezoidal, ``chgtol=1e-16``, a 100 ps output step, which ngspice also takes as its step limit.

Each chain prints its figures as ``TOPOLOGY_FIGURE = value``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - carry_delay_ps
     - CI to CO of the middle cell at half VDD, over the 12 transitions whose new state has A unlike B and whose CI and CO change, the mean of the rising and the falling averages (both printed). CI is read at its first crossing in its new direction inside the vector and CO at its last, so that a glitch from A and B ahead of the carry is passed over. Any other CI edge leaves CO to A and B (from 001 to 110 CI falls while CO rises), so it never enters the mean. A chain whose carry does not cross prints no delay and says which transitions failed.
   * - power_uw
     - power of the middle cell over the whole walk
   * - power_window_uw
     - energy of the middle cell inside the 12 carry windows over their summed length, the paper's window
   * - pdp_aj
     - power_window_uw times carry_delay_ps, the paper's product
   * - pdp_walk_aj
     - power_uw times carry_delay_ps, which the PDP ratio rows use; it holds the energy of a sum that switches after the carry, and compares chains at one corner only
   * - energy_fj
     - energy of the middle cell over the walk per vector, which compares corners
   * - leakage_nw
     - power of the middle cell in its operating point with A, B and CI low
   * - leakage_worst_nw
     - the largest of the eight operating points, with its state (leakage_worst_a, _b, _ci)
   * - errors
     - settled sum and carry bits of all five cells (and their complements on the CPL chain) that differ from the full adder at the end of each vector, 570 bits for a single-rail chain
   * - high_min_pct, low_max_pct
     - lowest settled high and highest settled low of those outputs, in percent of VDD
   * - delay_ratio, pdp_ratio, leakage_ratio, leakage_worst_ratio
     - carry_delay_ps, pdp_walk_aj, leakage_nw and leakage_worst_nw of a chain over the kit chain's in the same run

The paper takes power from the supply alone (Section V). Here it is taken over all ports, because a pass cell draws much of its current from its input drivers (see Findings).

Accuracy
--------

tests/test_rca5_sim.py holds the bench's settings and each kind of figure to a second method.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Second method
   * - Transient settings
     - TO BE WRITTEN FROM THE TEST
   * - Carry edge
     - TO BE WRITTEN FROM THE TEST
   * - Energy
     - TO BE WRITTEN FROM THE TEST
   * - Power over all ports
     - TO BE WRITTEN FROM THE TEST
   * - Leakage
     - TO BE WRITTEN FROM THE TEST

tests/test_rca5_measure.py holds the bench's own measurement code: the walk and the 12 counted transitions (001 to 110 among those kept out), crossings, levels just either side of half VDD, the choice of the worst leakage in both orders, and garbled, truncated or missing ngspice output, which must fail.

Findings
--------

TO BE WRITTEN

Results
-------

The tables below are written by ``make study`` (benches/study.py) from the last ``signoff run signoff/gefacmp.toml`` and committed. ``make study-check``, a step of CI after the sign-off, writes them again from CI's own run and fails unless every number lies within 1% of the committed one.

.. include:: rca5_tables.rst
