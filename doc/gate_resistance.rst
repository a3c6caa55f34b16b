Gate resistance of the oscillator pairs
=======================================

Each pair device of the oscillator core (xmp1, xmp2, xmn1 and xmn2) is drawn in one finger row
whose A and B islands alternate. An island is two fingers around one drain stripe. Poly bridges
join its two fingers at both ends of the row, and the kit's generator puts one gate head on each
island at each end (the odd finger's at the top, the even finger's at the bottom). Every head
carries one licon, one mcon and, on its metal1 stub, one via1 to a metal2 gate track, so every
finger is fed from both ends. The A and B tracks on each side of a row change places at the row's
centre. The PMOS tracks end on the tank straps through via2 and via3, and the NMOS tracks run in
metal3 onto the bottom plates of the coupling capacitors. The layout is drawn by
layout/pesca_osc_core.tcl (procedures ``mos``, ``gate_stub``, ``cross`` and ``gate_tracks``), and
the counts of licons, mcons and via1 cuts per head were read from build/gds/pesca_osc_core.gds.

Capacitance-only extraction holds none of this resistance, and the kit's MOS models have none
(rgatemod 0), so the figures below are added in series with each joined device's gate by
tools/join_fingers.tcl (the ``-gate`` options of the joined rule of the Makefile). They are never
written into the schematic, which LVS compares.

Kit figures
-----------

The nominal figures of the PDK are used, from the extraction section of
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech.

.. list-table::
   :header-rows: 1

   * - Layer or cut
     - Resistance
     - ngspice, typical and high (r+c corners)
   * - poly
     - 48.2 ohm per square
     - rp1 48.2 and 53.52
   * - licon on poly
     - 152 ohm per cut
     - rcp1 145.28 and 213.88
   * - mcon
     - 9.3 ohm per cut
     - rcl1 9.3 and 18.61
   * - via1
     - 4.5 ohm per cut
     - rcvia 4.5 and 11.85
   * - metal2
     - 0.125 ohm per square
     - rm2 0.125 and 0.139
   * - metal3
     - 0.047 ohm per square
     - rm3 0.047 and 0.0533

One head therefore has 165.8 ohm from poly to metal2. The slow corner runs the high passives, at
which the gate resistances below are about 1.3 times larger. The joined netlist carries one value
for every corner, the nominal one.

Method
------

A finger is a uniform RC line of poly resistance R_f = 48.2 w / l. Its two ends reach the island's
two heads through R_a (the neck between the diffusion and the head) and R_b (the neck and the
bridge to the other finger's head). Its effective series resistance is

   R_finger = (R_a R_b + (R_a + R_b) R_f / 3 + R_f² / 12) / (R_a + R_b + R_f)

which is R_f / 12 for a finger fed at both ends with no end resistance, and R_a + R_f / 3 for a
finger fed at one end. An island is its two heads in parallel in series with its two fingers in
parallel, and a device is its islands in parallel in series with its strap.

Each gate track is fed from its end, so it adds its lead and a third of its run over the islands.
The top and bottom tracks of a net are in parallel. The B net crosses the row's centre through
metal3 and two via2 arrays (about 2.2 ohm), which act on half the islands and add a quarter of that
to each of its tracks. The neck is 0.155 um (PMOS) or 0.11 um (NMOS) of 0.15 um poly, and a bridge
spans 0.48 um between finger centres with 0.385 um (PMOS) or 0.34 um (NMOS) of height.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - xmp1
     - xmp2
     - xmn1
     - xmn2
   * - gate net
     - outn
     - outp
     - gate1
     - gate2
   * - islands (A or B)
     - 28 (A)
     - 28 (B)
     - 20 (A)
     - 20 (B)
   * - fingers
     - 56
     - 56
     - 40
     - 40
   * - finger width and length
     - 5 x 0.15 um
     - 5 x 0.15 um
     - 2.5 x 0.15 um
     - 2.5 x 0.15 um
   * - squares of a finger, R_f
     - 33.3, 1607 ohm
     - 33.3, 1607 ohm
     - 16.7, 803 ohm
     - 16.7, 803 ohm
   * - neck R_a, bridge
     - 49.8 ohm, 60.1 ohm
     - 49.8 ohm, 60.1 ohm
     - 35.3 ohm, 68.0 ohm
     - 35.3 ohm, 68.0 ohm
   * - R_finger
     - 173.3 ohm
     - 173.3 ohm
     - 100.4 ohm
     - 100.4 ohm
   * - contacts (heads) per island
     - 2
     - 2
     - 2
     - 2
   * - island
     - 169.6 ohm
     - 169.6 ohm
     - 133.1 ohm
     - 133.1 ohm
   * - islands in parallel
     - 6.06 ohm
     - 6.06 ohm
     - 6.66 ohm
     - 6.66 ohm
   * - track lead and run (metal2, 0.6 um)
     - 4.6 and 51.8 um
     - 4.6 and 51.8 um
     - 3.4 and 36.5 um
     - 3.4 and 36.5 um
   * - strap, two tracks in parallel
     - 2.28 ohm
     - 2.55 ohm
     - 2.17 ohm
     - 2.44 ohm
   * - gate resistance
     - 8.3 ohm
     - 8.6 ohm
     - 8.8 ohm
     - 9.1 ohm

The NMOS lead also holds 4.5 um of metal3 and 9.4 um of metal2 doubled in metal3 between the row and
the bottom plate (about 1.1 ohm with its via2 array).

Before the straps were added each island had one head, at the top, and bridges of 0.17 um of
height (136 ohm), so each finger was fed from one end. Its island was 489 ohm (PMOS) or 345 ohm
(NMOS), and with the doubled top track the gate resistance was 18.7 ohm for each PMOS and 19.1 ohm
for each NMOS of the pairs.
