Results
=======

The README's table holds the figures of the last clean-clone CI run. This document says how each
group of figures is made and what it leaves out. signoff/pesca.toml runs every bench at tt, slow
and fast, and signoff/pesca_osc_core.toml and signoff/pesca_cap_bank.toml judge the drawn blocks
alone.

Netlists
--------

The oscillator core and the capacitor bank are simulated as extracted layouts (capacitance only),
with the parallel fingers of each transistor joined and the computed gate resistance of the core's
pairs in series with their gates (Gate resistance). The keying circuit, the driver with its buffer,
the prescaler and the kit cells of the benches are simulated from their netlists with estimated
wire loads. signoff marks each transistor row "met on the schematic", its word for a simulated row;
the core and the bank in them are the extracted ones. A mismatch row is the worst of its samples at
each corner. The model rows come from the real-number model, fitted at each corner and sample by
the calibration bench from transistor records of the same run.

Tuning and oxide
----------------

The tuning bench runs codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32 and 63 with the driver keyed, each
started at its oscillating common mode and read from 6 to 18 ns, and counts prescaler periods at
codes 0 and 63. The oxide row is the largest voltage across a gate oxide of the bank's switches,
the core's pairs and their gate holds, and the driver's buffer, branches, switched loop MIMs,
clamps and the tank's MOS capacitors, at codes 0 and 63. It reads the gate against each of the
device's other terminals, not against its well or substrate. The off middle nodes peak briefly
just after enable (wake bench, off_node_high_v) and are printed without a row.

Calibrated carrier
------------------

The trim bench searches the code on the transistor transmitter with the driver quiet, as the logic
does, then runs the found code again with the driver keyed. carrier_on_transistors is the keyed
carrier's error, search_offset the difference between the quiet and the keyed carrier at that code,
and search_quiet the loop current during the search against the keyed level. Its mismatch samples
(three at slow) stop the keyed record at the carrier window and print no loop current.

The model rows come from the calibration bench. It fits a capacitance per bit, the envelope and the
loop current from transistor records, and the quiet carrier's offset (q0 + q1 code) from quiet
records of codes 16 and 32. The logic bench around the model searches on the quiet carrier and
reads carrier_error at the keyed carrier. keyed_settle is the spread of the keyed run's envelope
before data falls, the record from which the model's amplitude is read.

Keying and wake-up
------------------

The keying bench drives the code as the logic does: code 0 from reset, 32 from START at 62.5 ns
after en (its earliest phase), and 63 with done at 160 ns. rise_enable is read on the tank's
envelope against the level of code 0 before START, rise_done on the loop from the drive edge at
done, and the rises and falls after data on the loop. on_off is the loop current's rms over whole
on bits against the whole off bit, at code 63, and active_power the supply's average from 270 to
520 ns, the settled part of the first on bit, at tt.

The wake bench reads every off middle node of the bank and the loop MIMs against vmid's settled
level 125 ns after en, when the logic opens its first window, for a cold wake-up (code 0, then 32)
and a warm one (code 18, then 32). The idle bench reads the supply current at fast with en low and
the code at 0, which the logic holds while disabled.

Bias, start-up and stability
----------------------------

The bias bench starts every bias node at one rail and then the other and compares them 30 ns after
enable, and reads the tails' headroom and the oscillator's tail current. buffer_loop breaks the
driver buffer's common-mode loop at both gates. The prescaler's two benches do the same for its
self-biased input stages.

Logic
-----

reset_unknowns and reset_outputs_checked come from an Icarus run of pesca_cal (benches/reset.tcl),
and the routing and slack rows from the stock OpenROAD flow (Calibration logic flow), both once
for all corners. closed_loop runs pesca_cal through d_cosim on the transistor transmitter at tt
with an 8-cycle window.

Stretch rows
------------

phase_noise is an estimate from .noise at 1 MHz offset, because ngspice has no periodic noise
analysis. drift is the carrier at code 32 from 0 to 70 C at each corner's process and supply; the
calibration at every wake-up removes it. core_area and bank_area are the bounding boxes of the drawn
cells.

Planted faults
--------------

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that catches it
   * - idle_diode_switch
     - the reference's diode branch switch driven with the wrong polarity
     - idle_current
   * - bank_bit4_inverter
     - bank bit 4's switches gated from its first driver inverter
     - carrier_error
   * - bank_bit5_row
     - bank bit 5's switch row driven from bit 4's driver
     - carrier_error
   * - code_no_reset
     - the code register without its reset
     - reset_unknowns
   * - bank_unit_open (bank's own configuration)
     - one unit's plate left unconnected in the layout
     - LVS
