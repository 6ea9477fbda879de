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
