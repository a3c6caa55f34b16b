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

Wiring of the two tank halves
-----------------------------

Because the A and B bands and tracks change places at the centre of each row, outp and outn see
the same wiring. The wiring capacitance of the tank nodes and coupled gates in Magic's extraction
(``signoff extract signoff/pesca_osc_core.toml``), before the straps and crossings (commit 4e251ba)
and after them (commit 730fb25), is:

.. list-table::
   :header-rows: 1

   * - Between
     - Before
     - After
   * - outp and vdd, outn and vdd
     - 92.9 and 81.4 fF
     - 77.9 and 77.1 fF
   * - outp and tail, outn and tail
     - 25.9 and 19.5 fF
     - 22.8 and 22.8 fF
   * - outp and vss, outn and vss
     - 9.9 and 9.3 fF
     - 15.6 and 15.7 fF
   * - outp and outn
     - 53.7 fF
     - 53.5 fF
   * - gate1 and outn, gate2 and outp
     - 31.8 and 28.6 fF
     - 29.7 and 29.9 fF
   * - gate1 and outp, gate2 and outn
     - 2.2 and 4.9 fF
     - 3.3 and 3.4 fF
   * - gate1 and gate2
     - 14.5 fF
     - 19.7 fF
   * - gate1 and vss, gate2 and vss
     - 17.7 and 18.7 fF
     - 26.8 and 26.9 fF

The 0.7 fF left between outp and outn to vdd comes from the crossings, where one net crosses in
metal2 and the other in metal3 under the vdd strap of metal4.

Effect on the band
------------------

``signoff sim signoff/pesca.toml tuning`` on commit 730fb25, against the landed design (commit
4e251ba), moved the band as below. The band is not re-centred here.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - f_top_ghz (tuning_top, at least 2.5235 GHz)
     - 2.5647
     - 2.5488
     - 2.5794
     - 2.5698
   * - f_bottom_ghz (tuning_bottom, at most 2.3765 GHz)
     - 2.1643
     - 2.1508
     - 2.3363
     - 2.3242
   * - step_max_pct
     - 0.348
     - 0.353
     - 0.206
     - 0.205
   * - step_min_pct
     - 0.294
     - 0.296
     - 0.067
     - 0.082
   * - pair_oxide at codes 0 and 63 (V)
     - 1.275, 1.131
     - 1.243, 1.115
     - 1.106, 1.027
     - 1.076, 1.008

The top of the band at slow keeps 25.3 MHz (1.0 %) above tuning_top, and 19.8 MHz in the worst
of five mismatch samples (2.5433 GHz). The bottom at fast keeps 52.3 MHz below tuning_bottom.
