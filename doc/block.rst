Block
=====

gefacmp_dr_add4 is a 4-bit dual-rail adder with a four-phase return-to-zero handshake, built from gefacmp_fa_cpl_1 and the C-elements, beside a bank of single-rail 4-bit ripple adders of the other drawn topologies. It is written as structural Verilog in block/gefacmp_dr_add4.v, placed and routed by OpenROAD-flow-scripts on the ihp-sg13g2 platform, and signed off by the ``routed`` check of ``signoff run``. Every row cell of the library is used as it is now drawn.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - a_t, a_f [3:0], b_t, b_f [3:0], ci_t, ci_f
     - input
     - dual-rail operands and carry in; both rails low is the spacer
   * - s_t, s_f [3:0], co_t, co_f
     - output
     - dual-rail sum and carry out
   * - ack
     - output
     - high once every output is valid, low once every output is a spacer
   * - rst_n
     - input
     - holds every C-element of the handshake low while low
   * - x, y [3:0], z
     - input
     - single-rail operands and carry in of the bank
   * - ms [3:0], mco
     - output
     - sum and carry out of the mirror adder ripple
   * - ps [3:0], pco
     - output
     - sum and carry out of the 12T adder ripple

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Cells
   * - Carry chain
     - Four gefacmp_fa_cpl_1. Each rail pair is fed from the true rail and a sg13g2_inv_1 of it, so that the CPL adder sees a code word even while its inputs are spacers.
   * - Input completion
     - A sg13g2_or2_1 on the rails of each of the nine input bits, and a tree of eight gefacmp_c2r_1. The carry input joins at the root, because its ripple through the chain is the longest.
   * - Matched delay
     - Two sg13g2_dlygate4sd3_1 and a sg13g2_buf_2, whose output is go.
   * - Output rails
     - One gefacmp_c2p_1 for each rail, with the CPL output on B and go AND NOT the other rail's Q on A (a sg13g2_nor2b_1). Once a rail is set the other stays low until go falls, although the CPL outputs change while the inputs return to spacers one at a time.
   * - Output completion
     - A sg13g2_or2_1 on the rails of each output bit and a tree of four gefacmp_c2r_1, which drives ack.
   * - Bank
     - Four gefacmp_fa_mirror_1 and four gefacmp_fa_pt12_1, each a ripple on x, y and z.

Flow
----

``make block`` runs the flow with block/config.mk, after ``make layout lef lib``. The platform reads the gefacmp Liberty from ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, and the LEF and GDS from build/, so the block is always built from the cells as just drawn. The die is 90.72 by 94.50 um with a core of 55.20 by 56.70 um, a little over the 53.6 um each way that the platform's power grid needs. The constraints (block/gefacmp_dr_add4.sdc) set a virtual clock of 5 ns with zero input and output delay, so that the placer and router see every port-to-port path.

block/post_synth.tcl connects the supplies and then sets dont_touch on every instance of the structural netlist, and on the signal nets of every gefacmp cell and of the matched delay. The power grid skips dont_touch instances, so the supplies must be connected first. The flow's buffer removal takes out delay cells that are not dont_touch (the notes on the toolchain), and with dont_touch on the instances alone the timing-driven placer stopped on a buffer it could not insert on a carry net of the 12T ripple.

After the flow, block/instances.tcl lists every instance of the final database with its master and nets, and block/netlist.py compares the list with the structural Verilog. The step fails unless every instance is there with its master and the pins of the structural instances are grouped into nets exactly as in the source. It lists what the flow added, and fails if that is anything but fill, decap, tie, antenna or port buffer cells. block/wirecap.py then prints the routed wire capacitance of go and of every CPL output from the final SPEF, for the dual-rail bench.

Results
-------

From the ``block`` step and the ``signoff run signoff/gefacmp.toml`` of this change's CI on a clean clone held to 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Result
   * - Instances of the structural netlist
     - 70, every one kept with its master and nets
   * - Added by the flow
     - 159 sg13g2_decap_* and 44 sg13g2_fill_*, no tie cell, antenna cell or port buffer
   * - ``routed``
     - every row cell used as now drawn, KLayout DRC clean, 1056 devices matched by LVS, in 182 s beside the other checks
   * - ``make block``
     - 80 s, the flow, the netlist check and the capacitance report together

.. list-table:: Routed wire capacitance (fF), ground and coupling
   :header-rows: 1

   * - Net
     - bit 0
     - bit 1
     - bit 2
     - bit 3
   * - sum
     - 0.649
     - 0.691
     - 1.028
     - 2.527
   * - sum_n
     - 0.493
     - 0.317
     - 0.222
     - 0.620
   * - c (carry out of the bit)
     - 0.622
     - 0.765
     - 2.013
     - 0.935
   * - c_n
     - 0.635
     - 0.606
     - 2.164
     - 0.512

go carries 14.820 fF. The wire capacitance of a net is the total of its SPEF entry, which is what OpenSTA uses for its wire capacitance when it reads the same file (tests/test_block_wirecap.py compares both on go and one CPL output within 2%).

A first route of the block failed DRC by 0.05 um of Metal2 spacing between a via pad of the platform's grid and the CPL adder's A_N join, which ran over the VSS rail. The CPL adder was redrawn (doc/layout.rst), and ``make lef`` now checks every cell against the grid's via stacks.

Logic simulation
----------------

block/tb_gefacmp_dr_add4.v runs the block's structural netlist with the cells' Verilog models, timed by an SDF that OpenSTA writes from the structural netlist and the Liberty files at one corner (``python3 -m block.simulate``, or ``make block-sim``). All 512 input words run through the four-phase protocol in each of four orders, 2048 cycles in all.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Order
     - Inputs
   * - a
     - all valid at once, then returned a0, b0, a1, b1 up to b3, and ci last
   * - b
     - ci first and then the data inputs from the top bit down, arriving and returning one bit at a time
   * - c
     - every a bit, every b bit, then ci
   * - d
     - a permutation drawn for each word from a fixed seed

Inputs that arrive or return one at a time are 0.15 ns apart. On every change of an output, the testbench counts a bit that shows the wrong valid value and a bit with both rails high, each in the valid and in the return phase, and it counts a handshake that does not complete within 50 ns. The bank's sums are checked 20 ns after each word, because the 12T adder's Liberty gives A to CO up to 3.4 ns at tt. The smallest time from the last change of any CPL output to go rising is reported as the margin.

.. list-table:: ``python3 -m block.simulate`` on this change
   :header-rows: 1

   * - Corner
     - Errors of any kind
     - Margin (ps)
     - Matched delay, rise and fall (ps)
   * - kit typ_1p20V_25C, gefacmp tt_1p20V_27C
     - 0 of 2048 cycles
     - 876
     - 820, 840
   * - kit slow_1p08V_125C, gefacmp ss_1p08V_125C
     - 0 of 2048 cycles
     - 1333
     - 1270, 1340

This margin comes from Liberty delays with no wire load, and Icarus Verilog reads only the unconditional delay of each arc, which OpenSTA writes as the worst over the arc's conditions. The kit's models round each delay to 10 ps. The matched delay is therefore judged at transistor level with the routed wire load, by the dual-rail bench, which is not built yet (``release:block:gefacmp_dr_add4`` and ``release:bench:dualrail4`` in signoff/pending).

tests/test_block_sim.py applies tests/faults/dr_add4_no_other_rail.patch to a copy of the block, which gives u_q_f0 go on A in place of go AND NOT s_t[0]. The testbench must fail on it, and it does with 1024 bits seen with both rails high in the return phase.
