Layout
======

The oscillator core and the capacitor bank are drawn, each by a short Magic script from the kit's
device generators, and signoff/pesca.toml simulates the transmitter with both extracted. The coils
and the loop stay lumped outside the drawn core. The keying circuit, the driver and its buffer, and
the prescaler are not drawn yet, and every bench simulates them from their netlists with estimated
wire loads (signoff/pending).

Oscillator core
---------------

layout/pesca_osc_core.tcl draws each pair in one finger row, interdigitated with a shorted dummy
pair at each end, with outp and outn on mirrored metal4 straps and the coupling capacitors and gate
resistors outside the straps. Every pair gate is contacted at both ends, and the gate resistance
that capacitance-only extraction cannot see is computed from the drawn geometry and added in series
with each pair's joined gate (Gate resistance). The core's own configuration,
signoff/pesca_osc_core.toml, checks DRC and LVS and the tail current of a kit mirror
(benches/core.sp).

Capacitor bank
--------------

layout/pesca_cap_bank.tcl draws the bank. Its own configuration, signoff/pesca_cap_bank.toml,
checks DRC and LVS, plants an open unit (tests/faults/bank_unit_open.patch) and judges the carry
steps of benches/bank.sp.

The 126 units form one array of 16 by 8 places inside a ring of dummy units whose plates are
shorted to vss. The n half is the mirror image of the p half about the axis. In each half the
units of bits 0 to 3 fill the two columns next to the axis, bit 4 the next two and bit 5 the outer
four, and every bit is centred on the middle of the array except bit 0, whose single unit is at the
bottom. Top plates join on metal4 columns and metal5 bars, and bottom plates reach their bit
through metal2 tracks in the channels. Under the array every bit has a row of its own with its bus,
its switch fingers at the axis and its two bias resistors lying along the row. The rows are nested,
so the bits with the fewest units have the shortest middle nodes.

The gate drivers share one row at the bottom. For each bit, inverter c sets the middle nodes (its
PMOS source on vmid), and inverters a and b drive the switch gate. Inverter b takes its PMOS source
from vhigh, a few tens of mV under vdd while enabled, so that an on switch's gate oxide stays under
1.98 V while the carrier's ripple takes its channel below vss. vmid and vhigh run along the driver
row on metal3.

The fixed MIM and the two MOS capacitors are drawn above the array from `fixed_mim` and `fixed_mos`
at the top of the script, which must follow xcf, xmcp and xmcn of the schematic. The unit plates of
bits 0, 1, 2 and 5 are wider than 2 um (`plates` at the top of the script), so that every carry
step stays near one unit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - largest carry step, in steps from code 0 to 1 (bank_dnl, at most 0.5 off one)
     - 1.30
     - 1.29
     - 1.33
   * - smallest carry step, in steps from code 0 to 1
     - 0.96
     - 0.94
     - 0.98
   * - step from code 0 to 1, differential (fF)
     - 3.59
     - 4.48
     - 2.82
   * - span from code 0 to 63, differential (fF)
     - 219
     - 273
     - 173

The figures come from benches/bank.sp in the CI run of 2026-12-25 on commit 3a799a9 (the bank's own
configuration, an AC run of the extracted bank alone). The bank takes 12,635 um2 and the core
10,462 um2 (the bank_area and core_area rows of the same run, each the bounding box of the drawn
cell).
