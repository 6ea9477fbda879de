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
     - Trapezoidal, ``chgtol=1e-16``, a 15 ps output step, which ngspice also takes as its step limit.

Each chain prints its figures as ``TOPOLOGY_FIGURE = value``. In the CI of this change on a clean clone held to 2 cores, the ``spec`` check, which runs only this bench, took 485 s for the six corners and the 155 C point.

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

tests/test_rca5_sim.py holds the bench's settings and each kind of figure to a second method. The values below were measured on the extracted netlists of ``make extract`` when the settings were chosen.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Second method and limit
     - Found
   * - Transient settings
     - The 12T chain at ss_1p08V_m40C against Gear integration with reltol=1e-4 and a 2 ps step: energy and power over the walk within 1%, every output's level at the end of every vector within 0.5% of VDD, and every crossing of half VDD by every output and by the middle cell's CI and CO paired one to one, within 2 ps or 1% of its time from the vector's start
     - energy 0.016% low, worst level 0.06% of VDD (S2, vector 52), worst crossing 4.3 ps early at 581 ps on C2 (vector 43), 0.74 of its limit, all 214 paired
   * - Carry edge
     - the first rising and the first falling counted carry of the kit chain at tt_1p20V_27C read a second time by ngspice ``meas`` in the same run, within 0.5 ps
     - 104.95 ps and 109.47 ps, within 0.005 ps, 4.5 ps apart, so a swapped edge shows
   * - Energy
     - the kit bit at tt_1p20V_27C against a hand calculation: each node's rising edges times its capacitance times VDD squared, the capacitance from the kit Liberty's input pins on the node and its driver's internal power, between 0.6 and 1.5 times
     - 30.76 fJ against 27.11 fJ per vector, 1.135 times
   * - Power over all ports
     - the 12T chain at tt_1p20V_27C against its supply-only power, which must differ by exactly the pins' share, with state 101 at least 100 times its supply-only power; and the kit bit, whose pins carry almost nothing
     - 12T: 36.97 uW over all ports against 1.00 uW from its supply over the walk, 51.46 uW against 3.40 nW in state 101; kit: the pins' share is -0.03% over the walk
   * - Leakage
     - the kit bit at tt, 1.2 V and 25 C (the temperature of the kit's typical Liberty) against the sum of the Liberty leakage of its five cells in the same state, between 0.7 and 1.4 times
     - 0.897, 0.896 and 0.915 times in states 000, 100 and 110

The trapezoidal settings of the notes on the toolchain, with no step limit below 100 ps, moved 11 of the 214 crossings of the 12T chain past that limit, the worst on C2 by 35.8 ps, because C2 only just crosses half VDD and a few millivolts move its crossing. A 15 ps step limit brings every crossing inside it at about 1.7 times the run time (52 s against 31 s for the CPL chain at ss_1p08V_m40C on one core), and moves the kit and CPL carry delays at ss_1p08V_m40C by less than 0.1% against the reference.

tests/test_rca5_measure.py holds the bench's own measurement code: the walk and the 12 counted transitions (001 to 110 among those kept out), crossings, levels just either side of half VDD, the choice of the worst leakage in both orders, and garbled, truncated or missing ngspice output, which must fail.

Findings
--------

Every figure below is from the ``signoff run signoff/gefacmp.toml`` of this change (verdict OPEN), whose tables doc/rca5_tables.rst holds point by point.

The kit's composition is the fastest chain at every corner, 105.0 to 172.3 ps, and both restoring adders lose to it on delay and on power-delay product.

.. list-table:: Middle cell against the kit bit, least and greatest over the six corners
   :header-rows: 1

   * - chain
     - carry delay (ps)
     - delay ratio
     - energy ratio
     - PDP ratio, walk
     - PDP ratio, carry windows
     - leakage ratio, inputs low
     - errors
   * - gefacmp_fa_mirror_1
     - 156.1 to 261.4
     - 1.453 to 1.522
     - 0.754 to 0.759
     - 1.102 to 1.156
     - 0.836 to 0.861
     - 0.403 to 0.526
     - 0
   * - gefacmp_fa_cpl_1
     - 159.4 to 278.6
     - 1.518 to 1.616
     - 1.062 to 1.105
     - 1.631 to 1.716
     - 1.391 to 1.429
     - 0.283 to 0.554
     - 0
   * - gefacmp_fa_pt12_1
     - none
     - none
     - 2.398 to 2.998
     - none
     - none
     - 0.211 to 0.621
     - 84 to 168
   * - kit composition
     - 105.0 to 172.3
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0

The energy and the carry-window PDP ratios are taken from the printed energy_fj and pdp_aj of each chain and the kit chain at the same corner.

The mirror adder meets every binding row at every corner (carry delay at most 261.4 ps at ss_1p08V_m40C against 300 ps, no error, every level within 0.003% of VDD of its rail) and takes a quarter less energy per vector than the kit bit, but its carry is 1.45 to 1.52 times slower, so its whole-walk PDP is 1.10 to 1.16 times the kit's against the stretch bound of 0.8. Its carry stage and carry inverter are drawn with 0.64 um nMOS and 0.72 um pMOS devices, against 0.74 and 1.12 um in the kit's sg13g2_a21oi_1 and sg13g2_inv_1, while its carry drives six gates of the next cell as the kit's does, and its CON node drives the sum stage beside its own output inverter. The adder is to be re-sized (``release:cell:gefacmp_fa_mirror_1``).

The windowed product favours the mirror adder exactly as the design review's DR-16 foresaw: over the carry windows alone its PDP reads 0.84 times the kit's, because its sum switches after its carry and outside the window, while the kit's sum is one XOR from CI. The ratio rows therefore read the whole walk.

The CPL adder also meets every binding row (at most 278.6 ps at ss_1p08V_27C), with its carry 1.52 to 1.62 times slower than the kit's and its energy 6 to 11% higher, so its whole-walk PDP is 1.63 to 1.72 times the kit's. Each rising internal carry node is charged through an nMOS pass device that stops a threshold below VDD and is finished by its keeper, the finding already recorded with its five-bit propagate chain (tests/test_cpl_chain.py).

A chain of 12T adders does not ripple at any corner. Of its 570 settled sum and carry bits, 84 differ from the full adder at five corners, 112 at tt_1p20V_m40C and 168 at ss_1p08V_m40C, and its carry crosses half VDD in at most 2 of the 12 counted transitions, so it prints no carry delay and no PDP. Each carry restorer draws its current through the pass devices and the drivers ahead of it. The same current shows in its settled states: the middle cell draws 25.6 to 53.8 uW through its ports in its worst state, which is 2,000 to 730,000 times the kit bit's worst leakage at the six corners, while with every input low it leaks less than the kit bit (0.21 to 0.62 times). ``gefacmp:spec:pt12_errors`` holds the errors open as a finding.

With every input low, both restoring adders leak less than the kit bit (0.40 to 0.53 and 0.28 to 0.55 times).

At 155 C on the typical corner (the paper's upper temperature), the mirror, CPL and kit chains still make no error and keep full swing. Their carry delays grow by 2.0%, 3.8% and 4.3% against 27 C, and their leakage with every input low by 77, 98 and 86 times. The 12T chain makes the same 84 errors as at 27 C.

The paper (Section V.1) found the mirror adder among the best in PDP at 22 nm and low supply. In SG13G2 at nominal supply and with the kit's own composition as the reference, the mirror adder wins on energy but not on delay, and its PDP ratio stays above 1 at every corner.

Tables
------

doc/rca5_tables.rst holds every figure of every chain at every point, the ratios to the kit chain and the 155 C comparison. ``make study`` (benches/study.py) writes it from the last ``signoff run signoff/gefacmp.toml``. ``make study-check``, a step of CI after the sign-off, writes it again from CI's own run and fails unless every number lies within 1% of the committed one and every other word is equal.
