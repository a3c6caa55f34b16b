Design failures
===============

Each failure below was met while the circuits were brought up. Unless a section names another run,
the figures come from ``signoff sim signoff/pesca.toml BENCH --corner CORNER --samples 0`` runs, or
from short ngspice decks on the same kit corners that hold the transmitter and one stimulus.

Oscillator did not start at slow
--------------------------------

With narrower cross-coupled pairs the oscillator did not start at slow (ss, 1.62 V, 0 C), where
the tail, the NMOS pair and the PMOS pair share the lowest supply. The pairs were widened to
100 um (NMOS) and 280 um (PMOS) at minimum length for low overdrive, and the oscillator now starts
at every corner.

Two-finger switch failed the kit's parameter check
--------------------------------------------------

Bit 1's 6 um switch drawn as two fingers of 3 um fell into a device bin whose parameter check
failed at the fast corner, and the run stopped. The switch is one finger of 6 um.

Bank weights were not binary
----------------------------

The tuning bench at tt measured a largest step of 0.557 % at the carry from code 31 to 32, against
the specification's 0.4 %, with 0.495 % at 15 to 16 and 0.42 % at 7 to 8. An AC bench of the bank
alone gave 2.86 fF of differential capacitance per unit in bit 0 against 4.01 fF in bit 5. Two
effects shrank the small bits. The kit's res_high_po model places the body's capacitance to
substrate on the resistor terminals, and bits 0 to 2 used 200 kohm resistors of 219 um length, so
their middle nodes carried far more capacitance per unit than the 25 kohm of bit 5. The larger
switches also shared their drains and sources between fingers, which halved their junction area per
unit against the one-finger switch of bit 0. Every bit now biases its middle nodes through 25 kohm,
and every switch is drawn with unshared diffusions, so each unit carries the same junction. The
largest step at tt is 0.245 % (0 to 1) and the smallest 0.179 % (15 to 16).

Drift bench read no drift
-------------------------

The first drift bench printed 0 % because both of its runs were at 27 C. It changed the
temperature with ``option temp`` and then called ``reset``, which restores the ``.temp`` line of
the header. The bench now uses ``set temp`` with no reset, and reads 1.63 % at tt.

Oscillator stack starved at slow
--------------------------------

At slow (ss, 1.62 V, 0 C) the tuning bench found no oscillation at code 63 within its 62 ns, and
the keying bench at code 63 measured rises of 94.6 ns after enable and 82.5 ns after data
(limit 40 ns) with 0.93 mA rms in the loop. The operating point shows why. The oscillator's tail
sits at 39 to 50 mV and the supply current is 0.89 mA against the 4.4 mA of the budget, because
the PMOS and NMOS pairs together need more than the supply. A diode-connected stack of the two
pair devices (280 um PMOS over 100 um NMOS, 0.15 um) conducts 0.13 mA at 1.5 V at ss and 0 C, and
the same stack four times as wide conducts 0.58 mA. Longer channels conduct less. The pairs run in
weak inversion, so the negative conductance at code 63 barely exceeds the tank's loss and the
oscillation grows with a time constant of about 6 ns. Widening the pairs enough to restore the
current would add an estimated 0.7 pF per side and pull the top of the band below the specification's
2.5235 GHz. The fix is the AC-coupled NMOS pair of the next section.

Start-up kick shorted by the hold switches
------------------------------------------

At slow the enable pin is only at 0.69 V when the benches placed their 8 fC kick (2.2 ns, 0.1 ns
after the enable source's edge), so the hold switches still tied both tank nodes to vdd and shorted
it. The oscillation then grew from a residue of about 0.2 uV and was still growing in the tuning
bench's window, where the carrier read 0.23 % low at code 32 against its settled value, because the
frequency moves with the swing at slow. The noise and drift benches now place the kick at 4 ns.
The tuning and trim benches start enabled from the operating point, where the hold switches are
open, and kick the tank with 0.6 pC at 1 ns. They check that the envelope is settled within 3 %
and the frequency within 0.05 % over their measuring window. The keying bench keeps its kicks at
the pin edges, as its rows define.

Oscillator stack broken by an AC-coupled NMOS pair
--------------------------------------------------

The NMOS pair is now cross-coupled through two 17 x 17 um MIM capacitors, with its gates biased
from a poly divider through poly resistors, and the PMOS pair stays DC cross-coupled so that it sets
the tank common mode. The tail then sees the gate bias less the NMOS Vgs, and no longer the supply
less both pairs. With the gate bias at 0.8 vdd, a settled operating point at slow and code 63 reads
0.40 V on the oscillator's tail against a Vdsat of 0.087 V, and the tank starts in about 10 ns.

Coupled gates pulled below their bias at enable
-----------------------------------------------

The first divider had a Thevenin resistance of about 3 kohm. At enable the tank common mode falls from
vdd to about 0.75 V at slow and carries both coupled gates with it, and the gates pulled the bias
node from 1.1 V down to 0.86 V. The tail sat at 0.07 to 0.2 V for the next 20 ns, the 10 mV
imbalance was gone, and code 63 reached 90 % only 33 ns after the edge. The divider is now about
0.7 kohm with a 30 x 30 um MIM on the bias node, and the coupled gates are held at vdd while key is
low, so they land near their bias when the tank falls.

Gate line behind the reference at slow
--------------------------------------

The mirror's gate line reached the diode's voltage 5 ns after the diode itself at slow, because the
4 um NMOS of the transmission gate passes 0.77 V with about 0.1 V of overdrive at ss, 1.62 V, 0 C.
Its NMOS is now 24 um and its PMOS 16 um, and the gate line settles within 3 ns of the edge.

Reference current short at slow
-------------------------------

At slow the reference device carried 0.25 mA instead of 0.4 mA, so both tails ran at about 60 % of
their budget. Two parts of the reference path had too little headroom. The diode branch switch
(8 um devices, each with about 0.1 V of overdrive at slow) dropped 0.5 V, and the bench's PMOS
bias source (16 um, 1 um) needed 1.9 V of Vsg for 0.4 mA. The switch devices are now 24 um and
32 um, and the bench's source 192 um by 1 um. The reference reads 0.39 mA at slow, and the
oscillator's tail averages 1.67 mA while oscillating at slow, 1.89 mA at tt and 2.14 mA at fast.

Driver starved by its DC-coupled gates
--------------------------------------

With its gates on the tank, the driver's 40 um PMOS carried 0.07 mA per branch at slow against a
2 mA tail, so the tail sat in deep triode at 10 mV and the driver worked as a weak current source.
Both the NMOS and the PMOS gates are now coupled from the tank through MIM and biased from a poly
string that conducts only while key is high (NMOS gates at about 0.85 vdd, PMOS gates at about
0.25 vdd). At slow the PMOS devices sit at the edge of triode with 0.14 V across them, which sets
the loop's common mode at about 1.47 V, and the driver's tail sits at 0.37 V.

Loop current lost to the key delay in every off bit
---------------------------------------------------

After the driver change, the on/off ratio at slow fell to 30.4 dB. The loop current kept its full
12 mA for about 0.5 ns after each data fall, while the edge passed through the nand gate and two
inverters to damp, and over a 500 ns bit that alone gives about -30 dB. Damp is now the nand output
itself, sized to drive the two pull-downs, and key comes one inverter after it.

Carry steps of the drawn bank
-----------------------------

With the bank drawn and extracted, the tuning bench at slow measured a step of 0.427 % from code 15
to 16 (limit 0.4 %), and the bank's own bench put its largest carry at 1.61 units of the step from
code 0 to 1 (1.79 at fast). An AC run of the extracted bank, one bit at a time, gave bit 0 about 9 %
less step per unit than the others, because it carries a whole switch, resistor and wire for its one
unit. With every bit's unit equal, the carries were still 1.3 to 1.95 units, because the small bits
lose part of their step when they are on together. The plates of bits 0, 1 and 2 are now 2.2, 2.1
and 2.1 um wide (all 2 um long, because a longer plate breaks the spacing to the next row's metal3),
and the carries lie between 0.76 and 1.12 units at slow and fast.

On/off margin lost to the tank short
------------------------------------

A short ngspice deck of the schematic driver and keying with the extracted core and bank, at slow
and code 63, gave 32.0 dB of on/off ratio with a PMOS that shorts the tank while key is low, against
31.6 dB without it, so the short was kept (xmq of the driver). The keying bench over its whole
record disagrees. On the extracted core and bank it gave 30.50 dB at slow, 32.96 dB at tt and
32.89 dB at fast without the short (``signoff sim signoff/pesca.toml keying`` on commit ffd0627),
and 30.30 dB at slow and 30.81 dB at tt with it (the CI run of commit 5512557). The row is met at
every corner, but with 0.3 dB of margin at slow. The short deck judged one data edge at one phase
of the carrier, and the bench's edges fall at other phases, so the deck's gain was not a real one.
Taking the short out again needs a whole CI run of its own and is left to the next change of the
driver.

On/off ratio set by the carrier's phase at the data edge
--------------------------------------------------------

Between two keying runs at tt whose circuits differ only in how the extracted core and bank are
netlisted (every parallel finger apart, or the fingers of one device joined, which moves every
frequency by 0.008 %), the on/off ratio moved from 30.81 dB to 31.76 dB. A short ngspice deck at
slow and code 63, with the joined core and bank, the schematic driver and keying circuit and one
data fall, moved the data edge through five phases of the carrier and read the off bit's
equivalent ratio at each: 30.40 to 30.81 dB. Damp rises 190 ps and key falls 271 ps after the data
pin's 50 % crossing at every phase, so the delay of the gates does not move with the phase; what
moves is the energy left in the loop at the moment the clamp closes. Doubling the nand's data PMOS
(and the driver's pull-down gate xpd) gave 30.31 to 30.91 dB, no better, and was not kept. The
row's margin at slow is therefore about 0.4 dB either way with the phase at which the bench's data
edges happen to fall, and a keying figure moves by that much when anything shifts the carrier by a
few picoseconds. Closing the loop clamp before the tail is released, so that the loop is damped
from the first picosecond of an off bit, is the fix left for the next change of the driver.

Toggled data outlived its case
------------------------------

The logic testbench's case that toggles data through the search first forked its toggling branch
and relied on wait_done to end it. Icarus's disable fork inside a task ends only the task's own
branches, so data kept toggling through the next cases. It showed when the driver's key was
mutated to data alone to see the quiet checks fail: dead_window and stopped_window failed too,
although their data is low. The branch that holds div low in those two cases had the same flaw,
harmless only because it ends by itself. Every case that forks now ends its own branches after
wait_done returns.

Loop bench measured the first stage twice
-----------------------------------------

The first prescaler loop bench listed its stages as ``foreach stage in in mid last dummy
dummy_mid``. The foreach of ngspice takes no keyword, so the first word was read as a stage and the
input stage's loop was measured twice. The list now starts with the input stage's own name.

Gate straps that lowered the band more than the gate resistance they removed
----------------------------------------------------------------------------

The pairs' gate resistance was first cut by contacting every island at both ends with the new
gate tracks drawn as the old ones were: metal2 doubled in metal3, 0.4 um apart. The extracted
core then carried 75.4 fF between outp and outn (53.7 fF before) and 28.9 fF between gate1 and
gate2 (14.5 fF before), and the gate tracks under the nmos row added 8 fF from each coupled gate
to vss. A copy of the core's testbench with 0.49 pF per side in place of its 1.2 pF and a
frequency measurement, run with ``signoff sim`` at slow on the joined netlist (a deck kept out of
the repository), read 2.6087 GHz for the landed core, 2.5932 GHz for the landed core with its
computed 18.7 and 19.1 ohm in series with the gates, and 2.5462 GHz for the doubled straps before
any gate resistance was added. The straps cost four times the carrier that the resistance did.
Every gate track is now single metal2 with 1.4 um between the two tracks of a side, the pmos drain
bands are 1.6 um apart and the vdd rail 1.6 um above the top tracks. The same deck reads
2.6025 GHz for the new core without gate resistance and 2.5958 GHz with its 8.3 to 9.1 ohm, a
little above the landed core with its own resistance.

Off bank switches stressed through their middle nodes
-----------------------------------------------------

Each bit's middle nodes were biased through 25 kohm from the first inverter of the bit's gate
driver, so an off bit held them at vdd under a gate at 0 V. The carrier reaches them through the
unit MIMs, which put 2.38 V across the switch's gate oxide at fast and code 0, and 2.50 V at ff,
1.98 V, 0 C with high passives. The resistors now go to a third inverter of the bit's code, whose
PMOS source is vmid, a node shared by all bits that the keying circuit holds at a fixed fraction of
vdd while enabled and at 0 V while disabled. The PMOS body stays on vdd, and the switch gate is
still driven from vdd by the other two inverters. A short deck of the transmitter with vmid from a
source at 0.6 vdd gave an off middle-node swing of 0.35 V at fast and 0.42 V at the cold ff crossing
with high passives (code 0). The off oxide peaks at 1.54 V and 1.63 V there, and the troughs stay
above 0.63 V at every 1.62 V corner. An on switch is unchanged at 2.00 V (2.01 V at the cold ff
crossing), which is vdd plus the carrier's ripple on its gate and middle nodes.

The first cut of the new inverter had a 2 um PMOS. It passes vmid with its body 0.65 V above its
source, which left it near threshold at slow with about 2 uA, and after a 1 V fall of the tank the
middle nodes of bit 5 took 550 ns to come within 10 mV of vmid. The first calibration window opens
about 190 ns after enable. The PMOS is now 8 um wide, and a short deck of the extracted bank alone
at slow and code 0, with vmid from a stiff source, gives these times to within 10 mV:

.. list-table::
   :header-rows: 1

   * - vmid
     - After a 1 V fall of the tank
     - At enable, vmid rising from 0 V with the fall
   * - 0.60 vdd
     - 225 ns
     - 297 ns
   * - 0.65 vdd
     - 98 ns
     - 130 ns
   * - 0.70 vdd
     - 78 ns
     - 97 ns
   * - 0.75 vdd
     - 73 ns
     - 90 ns

vmid must therefore be about 0.7 vdd rather than 0.6 vdd. The off oxide is then 1.83 V at the cold
ff crossing and 1.74 V at fast, and the 1.98 V ceiling leaves room up to about 0.77 vdd. The bank
draws about 3.8 pC from vmid at enable, so vmid must also be stiff. Through 3 kohm at 0.7 vdd the
enable case takes 163 ns, and through 10 kohm 309 ns.

A switched MIM did not track the quiet driver's load
----------------------------------------------------

The first compensation of the quiet search was a pair of 4 x 4 um MIMs switched across the tank
while the driver is quiet, as a bank unit is. Short decks at code 26 (carrier with the driver
quiet and keyed, 15 to 30 ns after a kick, schematic bank) read the quiet carrier 0.068 % above
the keyed one at tt, 0.242 % below at slow and 0.134 % above at fast, a spread of 0.38 % against
the 0.1 % budget. The load it stands for is mostly the driver's PMOS gates through their coupling
MIMs, and it is smaller at slow, where a MIM is larger. Gate capacitance that is inverted only while
the driver is quiet (nfet_01v8 7 x 1 um per side, gate on the tank, source and drain on a node
that is low while quiet) tracks it: the same decks read +0.032 %, -0.014 % and -0.016 %.

A quiet driver clamped to vss stressed its own oxides
-----------------------------------------------------

With the search quiet the tank keeps swinging the driver's coupled gates by about 0.43 V around
their holds, which are at vdd while quiet. With the loop clamped to vss as in an off bit, a PMOS
gate at vdd plus the swing faced a drain at 0 V, about 2.4 V at fast. Holding the gates firmly
enough to stop the swing (a switch across each gate pair) loaded the tank by 1.9 % of carrier and
was not kept. The loop is now clamped to vdd, so drains and holds sit at the same rail and the
swing is all the driver's oxides see (0.45 V at fast). The disabled state holds the loop at vdd
as well, where the driver's PMOS devices have no drain voltage to leak with.

The quiet clamp sees its drain above vdd
----------------------------------------

While the search runs, the loop clamp (pfet_01v8, gate on key_drv at 0 V, drain on the loop) sees
the loop's coupled ripple above vdd. In the decks above at fast the largest gate-to-drain voltage
was 1.9836 V with the varactors on key_drv (key_drv ripples 2.1 mV below vss), 1.9819 V with the
varactors moved to an inverter of their own, and 1.9813 V with the across switch widened from 16
to 48 um, which also shortens the ring-down of an off bit. Shorting the gate pairs removed more of
the ripple but was not kept (above). The figure is the supply's upper limit plus about 1.3 mV of
carrier ripple, and the search_oxide row states it.

The loop MIMs' bias inverter was too weak at slow
-------------------------------------------------

The driver's switched loop MIMs are biased like the bank's off bits. With a 2 um PMOS on a vdd well
and vmid at 0.6 vdd, the inverter gave about 1 uA at slow, and the middle node of bit 4 rose
linearly at 5 mV/ns, still 75 mV short of vmid when the first window opened (benches/wake.sp at
slow). The PMOS is now 8 um on a well of its own at vmid, and vmid comes from about 3 kohm at
0.7 vdd: the same bench reads every off node of the bank and the driver within 0.8 mV of vmid at
190 ns.

Gate capacitance alone did not track the corners
------------------------------------------------

With the extracted bank and vmid at 0.7 vdd, the 7 x 1 um nfet_01v8 varactors of the quiet search
left the quiet carrier 0.31 % above the driving one at slow (code 11), 0.11 % at tt (code 20) and
0.02 % below at fast (code 26): the search offset of the trim bench missed its 0.1 % at slow. The
same varactors as nfet_01v8_lvt left +0.21, +0.06 and -0.07 %. Without any compensation the offset
is 1.62, 1.46 and 1.31 %, the lvt varactors take out 1.41, 1.41 and 1.37 %, and a switched 4 x 4 um
MIM takes out 1.12, 0.86 and 0.67 % (scratch decks of the trim bench's runs at 30 ns, 2026-12-24).
Fitting both to the three corners gave lvt varactors of 4.55 x 1 um and a 3.05 x 3.05 um MIM, which
read +0.009, +0.005 and -0.016 % at the same codes.

The re-centred band moved the loop off the carrier at slow
----------------------------------------------------------

After the fixed MIM of the bank went from 6 to 4.8 um, calibration found codes 17, 28 and 35 at
slow, tt and fast where it had found 11, 20 and 26, so the loop carried about one code of MIM more
than at its design point. At slow the loop then resonated below the carrier, the driving carrier
moved, and the search offset read 0.137 % at code 17 (trim bench at slow). The loop's fixed MIM went
from 23.5 to 22.9 um: the offset reads -0.020, +0.008 and -0.016 % at codes 17, 28 and 35, and the
loop current rose from 9.9 to 10.8 mA at slow (scratch decks, 30 ns runs).

A first cut of the band's fixed MIM, 4.2 um, moved the whole band up by 2.7 %, twice the estimate
from the step per code, and left the bottom of the band at fast 0.66 % from its limit; 4.8 um
balances the top at ff_hot_high_passives (0.9 % of margin) against the bottom at
ss_cold_low_passives (0.44 %).

The quiet MIM's bias loaded vmid
--------------------------------

The middle nodes of the quiet search's switched MIM were first biased from vmid through 25 kohm
each. While the search runs their switch is on and holds them at 0 V, so the two resistors drew
about 90 uA from vmid's 3 kohm source and pulled it from 1.13 to 0.90 V at slow: the wake bench read
624 mV between the off middle nodes and their level at the first window. They are now biased from
an inverter on vmid that is at 0 V while the driver is quiet, as an off bank bit's are, and the
same bench reads 2.4 mV.

The bank's planted fault left the keyed run unsettled
-----------------------------------------------------

With vmid at 0.7 vdd, the planted fault of bank bit 4 (its switches gated from the first inverter)
no longer gives the calibration bench a figure at tt. With bit 4 clear its switches have vdd on
their gates over middle nodes at vmid, and in the keyed run at code 32 the carrier's envelope still
moved from 0.816 to 0.875 in the settled window, so the bench stopped. At slow the fault moved
carrier_error from 0.1349 to 0.7093 %, over its 0.5 % limit, and at fast to 0.0165 % (CI run of
835fa6c). signoff counts a run with no value as not caught, so the fault stands as a listed miss in
signoff/pending; the bench's check of a settled envelope is kept as it is.

That check is now the figure keyed_settle_pct with a project row of its own, keyed_settle (at most
3 %), and the bench prints it and goes on to carrier_error. On the patched copy the fault fails
carrier_error at tt (0.9276 %, with keyed_settle 6.8313 %) and at slow (0.7149 %), but at fast it
reads 0.3448 %, under the limit. There code 16 reads 2.5964 GHz against 2.5959 GHz at code 0, so
bit 4 adds nothing when it is set, and the search still ends within 0.5 % of 2.45 GHz
(single-bench calibration runs of 2026-12-25 on a patched copy of commit ca00d6d). It stays a
listed miss. The bank's second planted fault, bit 5's switch row on bit 4's driver, fails
carrier_error at every corner.

The model searched on the carrier that is sent
----------------------------------------------

The calibration bench fitted the model from records with the driver driving, while the logic
searches with it quiet, so carrier_error could not see the offset between the two. Records with
done held low read the quiet carrier 0.1155, 0.0688, 0.0367 and 0.0077 % above the driving one at
codes 0, 16, 32 and 63 at tt, so the offset is not constant over the code (Real-number model, Fit
of the quiet offset). A first cut drew a line through codes 0 and 32 and read carrier_error
0.1758 % at slow against 0.1473 % before. The two errors add up to about one step at slow, so the
search had ended on the code on the other side of 2.45 GHz. The slow target lies near the middle
of those two codes, where a small change of the offset can move the final code. The model now runs
at a quiet carrier offset by a line through codes 16 and 32 whenever the driver's key is low, and
its error is read at the driving carrier. carrier_error reads 0.0343, 0.1473 and 0.0263 % at tt,
slow and fast (single-bench calibration runs of 2026-12-25 on commit ca00d6d).

A negative rise delay stopped the bench
---------------------------------------

With a planted fault that leaves code 32 with no bank unit on (bit 5's switch row on bit 4's
driver), the keyed run at slow grew slowly and was still moving when data fell (keyed_settle
5.7058 %). The logistic through its 10 and 90 % points then started 0.41 ns before the enable
edge, the model refused the negative delay, and the bench stopped without carrier_error. The fit
now gives such a rise no delay, so the model runs, and the same run fails keyed_settle and
carrier_error (1.0797 %) with values (single-bench calibration run of 2026-12-25 on a patched copy
of commit ca00d6d).

Carrier records read before the coupled nodes settled
-----------------------------------------------------

The tuning and calibration benches started every code from the operating point with a kick at
1 ns and measured from 15 to 30 ns. The oscillating tank sits about 0.17 V above its operating
point in common mode, and the coupling capacitors carried that step into the core's gates and the
off middle nodes of the bank and the loop MIMs, which settle through their bias resistors; the
carrier settled with them, with a time constant of about 5 ns at slow. At code 32 the window read
the carrier 0.018 % low at slow against a 40 to 60 ns window (scratch decks of 2026-12-24). Each
code now starts with its tank held at its oscillating common mode, interpolated between codes 0
and 63, and is flat from about 5 ns; a 6 to 18 ns window reads within 0.004 % of the settled
carrier, and the records are 18 ns long (CI time).

Quiet search offset through the mirror's diode
----------------------------------------------

With the buffer in place the trim bench still read search_offset 0.094 % at fast (code 31, 2.4490
GHz quiet against 2.4513 GHz driving), against 0.0093 % at tt. Short decks at fast and code 31 traced
it. Holding the off loop MIMs' inverters on a separate vmid left the offset at 0.107 %, and feeding
the oscillator's and the buffer's gate lines from a fixed copy of the diode's voltage removed it.
The driver's tail swings at twice the carrier, its five units couple that ripple into their gate
line through their gate-drain capacitance, and the gate line's transmission gate passed it to the
diode and from there to the oscillator's tail whenever the driver keyed. A 2 kohm poly resistor now
feeds the driver's gate line from the diode, and the same deck reads 0.0048 %. The trim bench reads
0.0093, 0.0101 and 0.0050 % at tt, slow and fast (single-bench runs of 2026-12-25 on the buffer's
first commit).

Buffer bias from the low rail at slow
-------------------------------------

The bias bench starts every bias node at one rail and then the other, and compares them 30 ns after
enable. With the buffer's gate bias on 5 and 10 kohm the spread at slow was 27.7 mV, and on 2 and
4 kohm 14.0 mV, against 10 mV. From the low rail the core's own bias starts at 0 V and starves the
pair, so the tank rises toward vdd and the oscillator starts only 14 to 18 ns after enable, against
a few ns from the high rail. The buffer's output common mode then follows the tank's common mode as
it settles, because its common-mode loop gain is 0.42 at slow (the buffer_loop bench), and both
runs meet within 1 mV only after about 40 ns. The figure also moves with the simulator's steps: the
same circuit with a MIM on the buffer's tail node read 4.8 mV in a scratch run and 14.2 mV in the
bench. Feeding the buffer's gate line from the diode through 2 kohm made it 15.5 mV, and a capacitor
on that gate line 10.4 mV. No change kept it under 10 mV in the bench, so bias_startup at slow stands
in signoff/pending. At a real wake-up every bias node starts from the high rail, where it sits while
disabled, and the high-rail runs settle within 1 mV of their final value by 25 ns.

Oxide of the on switches
------------------------

The oxide row (at most 1.98 V across any gate oxide of the bank, the core and the driver) missed at
fast by 17 mV: an on switch has its gate at vdd, 1.98 V, and the carrier's ripple takes its channel
16 mV below vss (20 to 30 mV at ff, 1.98 V, 0 C with high passives). The search_oxide row missed by
1.2 mV across the quiet loop clamps and, once the clamps moved, by 0.2 mV across the PMOS that pulls
the quiet branches' gate bias up, whose gate key_drv rides a little under vss. Three changes were
tried, each in short decks at fast derived from the tuning deck.

1. The on bits' middle nodes held about 30 mV above vss, from a poly resistor at the foot of vmid's
   divider, through the bank's m inverters. The bank's worst oxide fell from 1.9966 to 1.9668 V, but
   the loop MIMs' switches, whose sources are on vss, kept 1.9956 V. Not kept.
2. Each pair of loop MIM switches replaced by one switch across the pair, half as wide, with its
   middle nodes biased like the bank's. The loop's common-mode swing then rides on the floating
   middle nodes, and bit 5 read 2.107 V. Not kept.
3. The gates of every on switch driven from vhigh, which vmid's current through a poly resistor
   holds a few tens of mV under vdd while enabled and which rests at vdd while disabled: the bank's
   b inverters take their PMOS source from it, and the loop switches get inverters of their own on
   it. The quiet loop clamps and the quiet bias pull-up go to vhigh too. Kept: the tuning bench
   reads oxide 1.9404 V at fast and 1.9498 V at ff, 1.98 V, 0 C with high passives, and the trim
   bench search_oxide 1.9287 V at fast (single-bench runs of 2026-12-25). The disabled current at
   fast rose from 1.83 to 2.04 uA, mostly the new inverters' leakage.

The enable step forward-biased the off middle nodes
----------------------------------------------------

While disabled, vmid was at 0 V, so the off middle nodes of the bank sat at 0 V under a tank held at
vdd. At enable the tank falls to its oscillating common mode, and the unit MIMs carried the off
nodes below vss with it: at slow and code 0 the nodes of bits 3 to 5 reached -0.61 to -0.69 V, where
their junctions conduct, and the off switches, their gates at vss, loaded the tank. The keying bench
had hidden it by holding code 63 from enable. With the code driven as pesca_cal drives it (code 0
from reset until START, 62.5 ns after en, then 32, and 63 at done) the keying bench read rise_enable
24.70 ns at slow, and the wake bench, judged against vmid's settled level, read 22.1 mV for a cold
wake-up and 163.6 mV for a warm one at code 18, whose bit-5 pair was still climbing when the first
window opened (single-bench runs of 2026-12-25 at slow, these two benches on the circuits of commit
1d05b75).

vmid's divider is now switched at its foot by an NMOS on en rather than at its top by a PMOS, so the
top resistor holds vmid at vdd while disabled, with no current, and the enable step takes the off
nodes from vdd down to about vmid. The foot resistor was shortened from 20 to 18.6 um to keep vmid's
level with the switch at its foot (1.1124 V at slow against 1.1123 V before).

With the divider at its first size, about 2.6 kohm, the off nodes still met an oxide hazard at the
fast crossings. There they start above vmid after the enable step, and their recovery current
through the bias resistors held vmid up for some 10 ns, which the small bits, with their short time
constants, followed. The carrier reaches its full swing within about 5 ns, so the middle node of bit
0 peaked at 2.069 V over a gate at vss at ff, 1.98 V, 0 C with high passives (a scratch deck of
2026-12-25, the transmitter at code 0 enabled at 2 ns). The divider is now three times wider, about
0.9 kohm and 0.4 mA while enabled, and the same deck reads 1.980 V on bit 0. The highest off node,
1.994 V on bit 5, comes 0.6 ns after en, when the tank itself rises to 1.999 V as the hold switches
let go of it.

The keying and wake benches read these figures with the mended divider (single-bench runs of
2026-12-25 on the circuits and benches of commit d0580ec):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - rise_enable at code 0, before START (ns)
     - 2.91
     - 5.60
     - 2.55
   * - wake_offset, the worse of cold and warm (mV)
     - 0.24
     - 0.23
     - 0.05
   * - Lowest off bank node from enable to the first window (V)
     - 0.894
     - 0.734
     - 1.016
   * - Highest off bank node from enable to the first window (V)
     - 1.810
     - 1.626
     - 1.991
   * - vmid settled (V)
     - 1.2361
     - 1.1124
     - 1.3617
   * - Active power (mW)
     - 10.84
     - 8.39
     - 14.14

The disabled current at fast went from 1.934 to 1.779 uA, and the parts of that change were not
traced. The divider's 0.28 mA more while enabled costs about 0.5 mW at tt.

The earlier wake bench also judged the nodes at 190 ns, while the logic opens its first window two
reference cycles after START, 125 to 156 ns after en, so the bench now reads them at 125 ns.

Planted bank fault shorted to vhigh
-----------------------------------

The first drawing of vhigh put the via2 of each b inverter's stack 0.8 um left of its source strip.
The planted fault of bank bit 4 runs inverter a's riser up to the gate wire, past that via, and in
the CI run of 6500700 the two touched, so the faulty bank no longer matched its own patched
schematic and the fault's build failed. The via2 now sits 0.45 um from the strip, and the patched
bank passes DRC and LVS.
