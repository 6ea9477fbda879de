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

Metal1 carries the pins. Each input and output has at least one landing of 0.29 by 0.21 um or more for a Via1, clear of the other nets by 0.18 um, because a Metal1 line of 0.16 um admits no via next to a neighbour at minimum space. ``make pins`` proves this with the router's own pin access at every offset of the 0.42 um Metal2 tracks.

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
