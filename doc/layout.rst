Layout
======

Every gefacmp cell is drawn by its own Magic Tcl script, cells/NAME/NAME.tcl, which sources the row frame of layout/gefacmp.tcl. The frame sets the boundary, the LEF class, site and symmetry, and the pSD mask hints, and draws the wells, ties and rails of the kit's envelope. Devices are drawn as poly over diffusion, so that Magic forms sg13_lv_nmos and sg13_lv_pmos where they cross.

Row frame
---------

The envelope was measured on sg13g2_inv_1 and sg13g2_xor2_1 and is drawn, never copied.

.. list-table::
   :header-rows: 1

   * - Feature
     - Layer
     - Extent (um)
   * - Boundary
     - prBoundary, from FIXED_BBOX
     - 0 to W, 0 to 3.78
   * - VSS and VDD rails
     - Metal1
     - 0 to W, -0.22 to 0.22 and 3.56 to 4.00
   * - Substrate and well ties
     - Activ, as psd and nsd
     - 0 to W, -0.15 to 0.15 and 3.63 to 3.93, cuts at x = 0.24 + 0.48 k
   * - NWell
     - NWell
     - -0.24 to W + 0.24, 1.75 to 4.17
   * - pSD
     - mask hints
     - -0.07 to W + 0.07, 1.76 to 3.60 and -0.18 to 0.18

Rules for the cell body
-----------------------

These follow from the kit's rules and the envelope, and every cell keeps them.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value (um)
     - Reason
   * - NMOS gate, lowest edge
     - 0.48
     - pSD.j, 0.30 from the pSD of the substrate tie
   * - PMOS gate, highest edge
     - 3.30
     - pSD.i, 0.30 inside the pSD, which ends 0.03 below the well tie
   * - Activ and GatPoly from the left and right sides
     - at least 0.105
     - Act.b and Gat.b against a flipped copy of the cell
   * - Metal1 from the sides
     - at least 0.115 where it runs more than 1 um
     - M1.e, 0.22 to the wide Metal1 that sg13g2_and2_1 keeps 0.105 from its side; 0.09 is enough for a shorter run
   * - Contact to gate
     - 0.11, so a contacted pitch of 0.51
     - Cnt.f
   * - Metal2 and Metal4 from the rail centres
     - at least 0.355
     - M2.b and M4.b, 0.21 to the 0.29 um tall pads of the via stacks that a power grid drops onto the rails under each strap
   * - Metal3 and Metal5 from the rail centres
     - at least 0.31
     - M3.b and M5.b, 0.21 to the 0.20 um tall pads of the same stacks

``make lef`` checks the two clearance rows on every LEF it writes (layout/clearance.py) and fails when a cell breaks them. They were found on the routed block. The CPL adder then joined A_N and CI_N on Metal2 over the VSS rail, and KLayout's deck found a Metal2 spacing error of 0.05 um between that wire and a via pad of the platform's grid where a TopMetal1 strap crossed the cell. Those joins now run on Metal3 at the height of the Via1 pads.

Metal1 carries the pins. Each input and output has at least one landing of 0.29 by 0.21 um or more for a Via1, clear of the other nets by 0.18 um, because a Metal1 line of 0.16 um admits no via next to a neighbour at minimum space. ``make pins`` proves this with the router's own pin access at every offset of the 0.42 um Metal2 tracks. Before the router runs, the step refuses an obstruction on a metal or cut layer that shares area with a pin shape on the same layer; an obstruction may touch a pin at an edge or a corner.

Mirror adder
------------

gefacmp_fa_mirror_1 is 17 sites wide. Both strips hold the gates in the same order, so each input is one poly column from the NMOS to the PMOS strip:

``CO |CON| VSS`` and ``N2 |B| VSS |A| N2 |CI| CON |B| N1 |A| VSS |A| N3 |B| VSS |CI| N3 |CON| SN |CI| N4 |B| N5 |A| VSS |SN| S``

with the PMOS strip on VDD and its own internal nodes. The strip breaks once, after the CO inverter, because the NMOS network has four nodes of odd degree. Four Metal1 tracks between the strips join the gate columns (CI, B, A, and CON with SN on one track). The drains of CON and SN cross the three input tracks on Metal2. The NMOS devices are 0.64 um wide and the PMOS devices 0.72 um, which is all that the four tracks leave of the row.

12T pass-transistor adder
-------------------------

gefacmp_fa_pt12_1 is 12 sites wide. The PMOS strip holds the inverter of H on its own, then one run of six pass devices that shares every diffusion:

``VDD |H| HBAR`` and ``H |CI| S |H| CI |HBAR| CO |H| A |B| H |A| B``

Below them the NMOS strip holds the inverter's nMOS and the nMOS half of the transmission-gate XOR, then the two restorers on a strip of their own:

``VSS |H| HBAR |CI| S |HBAR| CI`` and ``CO |VDD| VSS |VDD| H``

The transmission gate's column is cut in the channel, H above and HBAR below, and the HBAR half runs on in poly to the gate of the carry mux. S, CI, CO and HBAR cross the channel on Metal1. H reaches its three gates, its two P contacts and its restorer on Metal2 above the P contacts, and HBAR and CI reach their gates on two Metal2 lines in the channel. A and B of the XOR pair cross on two Metal1 tracks in the channel, one within the other. The contacts beside the gates of MP4, MN3 and MP7, whose gate contacts land a Via1, stand 0.365 um from the gate instead of 0.255, so that each landing keeps 0.18 um from the Metal1 crossings beside it.

The restorers are 0.15 um wide, with the strip widened to 0.30 um at each contact 0.07 um from the gate, as the kit's device generator draws a narrow device. Their gates join in poly below the strip and reach VDD through a poly riser at the right side of the cell and a Metal1 strap to the rail. The pass pMOS of the XOR pair, the carry mux and the transmission gate are 1.0 um wide on a strip from 2.30 to 3.30 um, and CI to CO runs through MP6 between two adjacent contacts, so that the rippling carry crosses the cell on one 0.51 um pitch.

H and HBAR carry labels of their own, and the planted fault pt12_hbar_cut cuts the Metal1 bar of HBAR above its Metal2 branch.

CPL adder
---------

gefacmp_fa_cpl_1 is 24 sites wide and is drawn carry first. Its N devices stand in four strips, with the gate nets between the contacts:

``A |B| HN |B_N| A_N |B| H |B_N| A |HN| CXN |H| CI``, ``CO |CX| VSS |CXN| CO_N``, ``A_N |HN| CX |H| CI_N |H| SXN |HN| CI |H| SX |HN| CI_N`` and ``S |SX| VSS |SXN| S_N``

The carry inverters stand between the two carry pass pairs, so that CXN (in the first strip) and CX (in the third) each lie beside their own inverter. The carry keepers ``CXN |CX| VDD |CXN| CX`` stand over the carry inverters on the same two poly columns, with each keeper's drain on the side of its own node. The inverters' P devices, ``VDD |CX| CO`` and ``CO_N |CXN| VDD``, stand beside the keepers and take their gates from the keeper columns through short poly branches below the P strips. CX and CXN therefore run about 2 um each on Metal1. The H keepers ``HN |H| VDD |HN| H`` stand over two pass gates of the third strip on the same columns. The sum keepers ``SX |SXN| VDD |SX| SXN`` stand clear of the N columns, with P-only gates, and the sum inverters are whole columns.

The keepers are 0.15 um wide and 0.15 um long. Their strip is widened to 0.30 um at each contact, 0.07 um from the gate, so that a contact stands 0.295 um from a keeper's gate centre against 0.255 um beside a minimum gate. The N devices are 0.66 um wide on a strip from 0.48 to 1.14 um, except the carry inverters, which are 0.90 um wide, and the inverters' P devices are 0.40 um. The sizes were chosen on the five-bit chain of tests/test_cpl_chain.py with the extracted cell, by one-off runs that CI does not repeat, in which only the device sizes of the netlist were changed. Against the sizes drawn, a carry inverter N device of 0.66 um was 6% slower at tt_1p20V_27C and ss_1p08V_m40C, 1.20 um 2% faster for 3% more energy, an inverter P device of 0.30 um 2 to 5% slower, and keepers of 0.18 um 8% slower, so that the sizes drawn gave the lowest product of chain energy and carry delay among them. As first drawn, with keepers of 0.18 um, carry inverters of 0.66 um, the carry keepers over the third strip and the CXN row about twice as long, the same chain took 192 ps and 339 ps.

Four Metal1 rows cross the channel at 1.42, 1.79, 2.16 and 2.64 um. H and HN take the lower two and reach every pass gate from there. The upper two carry B and B_N over the first strip, CXN and CX over the carry devices, and SX and SXN over the sum devices, each with its keeper and inverter gates. Every drain that leaves its strip rises on Metal2 to its row or to the P contact above it, so that no Metal1 bar crosses a row. Two keeper drains and one sum keeper drain reach the row below them on Metal1. A and CI are joined on Metal1 over their N strips at the height of the upper contacts, whose neighbours use the lower contacts only. A_N and CI_N are joined on Metal2 over the VSS rail, 0.105 um inside the cell so that a flipped copy below keeps the Metal2 space. S_N is a Metal1 bar at the right. S, CO and CO_N rise on Metal2, CO and CO_N across to their P devices beside the keepers.
