Design failures
===============

Each failure met while bringing the first-cut converter up at the typical corner is
recorded here with its cause and the fix that went into the circuit. The runs named
are scratch runs of the conversion and sine decks at typical.

The reset latch released too late
---------------------------------

The plan's reset latch, set by the delayed rising clock and cleared by the delayed
falling clock, released rst 0.45 ns after the falling edge through its delay stages
and buffers. The first ready gate waited for it, and with a set pulse made of two
signals that never overlapped the latch did not set at all, so the chain was never
reset. rst is now a pulse, high for the first 0.33 ns of track (a kit delay cell and a
NAND gate), which resets every comparator and with them every DAC bottom plate, and is
already low when the conversion starts.

The reset pulse was too short for the ready gates
-------------------------------------------------

With a 0.1 ns delay cell, rst ended before the comparators had reset, and the ready
gates, whose 0.6 um pulldown lost against the PMOS stack, fired the next comparator
again during track. Comparators 5 and 6 stayed decided into the next sample. The pulse
now comes from a 0.33 ns delay cell, and the rst pulldown in the ready gate is 2.4 um.

The ready delay was 180 ps
--------------------------

The pass-gate XNOR needed an inverter for the complement of each output and fought
itself while that inverter switched, so the ready delay was 180 ps against the plan's
60 to 120 ps. The XNOR is now one and-or-invert stage that takes the latch's own
complements, and the ready delay fell to about 70 ps.

The DAC settled after the next comparator had decided
-----------------------------------------------------

The DAC's first gates and its drivers all ran from the 0.9 V reference, so the final
NMOS had only 0.9 V of gate drive and the 16 Cu halves took 0.35 ns to move. Comparator
2 decided on the unsettled top plates, and an input of 8.1 LSB converted to 48. The
gates ahead of the final inverters now run from vdd, the decision-1 side is taken from
the latch's falling output, and the final NMOS is driven to vdd.

The top-plate common mode sagged below the pair's threshold
-----------------------------------------------------------

At a common mode of 0.6 V the sampler's pedestal (40 mV) and the kicks of the
comparators already fired pulled the top plates to 0.52 V late in the conversion, and
the later comparators slowed until the sixth decided after 3.4 ns. vcm is now 0.7 V, as
the plan allows where the tables show too little overdrive at slow_cold (the NMOS
threshold at L = 0.13 um is 0.53 V there).

Comparator 1 fired while the sampler was still on
-------------------------------------------------

The sampler's gate takes about 0.3 ns to fall after trk, and comparator 1 fired 0.2 ns
after the falling clock edge, so it integrated a top plate that still followed the
input, and the DAC's first step was partly absorbed by the 50 ohm source. Near
mid-scale, where a 95 MHz full-scale sine moves 18 LSB a nanosecond, codes came out 3
LSB wrong and the sine fit error was 3.2 LSB. Comparator 1 now fires from the NOR of
the clock and trk delayed by a buffer, 0.54 ns after the falling edge, and still resets
with the rising edge. The conversion window lost about 0.3 ns to this.

The trim DAC moved the threshold the wrong way
----------------------------------------------

The first trim DAC steered each binary sink to xp or xn, so the capacitance that each
integration node carried changed with the code, and at code 32 the comparator's
threshold sat 1.5 LSB low. The sinks themselves did almost nothing: nbias was 0.39 V,
in weak inversion, and the sinks' sources charged up during reset and were still
above ground when the pair had integrated. Codes 0 and 63 moved the threshold by less
than 1 LSB, and in the wrong direction. Every bit now has a sink on each side, so the
load is the same at every code, and the code switches sit at the sinks' sources. The
unit is 0.2/0.5 um at 4 uA with about 0.2 V of overdrive, the clock switches grow with
the bit, and each trim DAC carries 150 fF of local decoupling on nbias. Codes 0 and 63
now put the threshold near +1.5 and -1.5 LSB.

Comparator 2 decided on the unsettled MSB step
----------------------------------------------

With the trims fixed, the sine's worst errors were two codes near transitions 16 and
48, where comparator 2 read a residue of 1.6 LSB with the wrong sign because the 16 Cu
step of bit 1 had not settled when it integrated. Two kit inverters, about 40 ps, now
sit between the ready of slice 1 and the clock of comparator 2, and the final drivers
of bit 1 are 6 um and 12 um. The sine fit error fell from 1.87 to 0.66 LSB.

Wider shorting switches moved the trims
---------------------------------------

The plan sizes the six slices' shorting switches to a sixth of the sampler switch, so
that calibration leaves the sampler's pedestal. With the 24 um sampler switch that is 4
um each. A wake at typical with 4 um switches found trims of 7 and 15 instead of about
30, and the first codes after the wake came out 2 to 5 LSB low, because the calibration
driver lifts its gates by only about 0.75 vdd and the wider switches left a different
pedestal from the sampler's. The switches stay at 2.5 um, with which the first codes
after a wake are within 1 LSB at typical and at the fast corners. Matching the two
pedestals properly needs the calibration driver and the sampler to turn off alike.

The offset bench started its ramp during the search
---------------------------------------------------

The offset bench first started its input ramp 48 cycles after the release of pd,
the noiseless length of a wake. A run at typical found a search of 42 cycles after
the bias wait, not 36, because some steps needed more than five codes, and the bench
failed its own check that calibration had ended before the ramp. The ramp now starts
after the longest wake of 66 cycles, and the wake bench runs to 400 ns for the same
reason.

Second cut
----------

The failures below were met while rebuilding the chain for the slow_cold budget. The
runs named are block benches (dac, ready, start) and scratch runs of the whole
converter at typical.

The NOR predrivers of the DAC were too slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first-cut DAC gated each bottom-plate driver with hold inside a three-input NOR,
so each predriver had a three-high PMOS stack. Bit 1 took well over its 0.22 ns budget
at slow_cold in the dac bench. Hold now gates shared rails (a footer and a header)
outside the switching stacks, and each predriver has a fan-out of about four.

Single-finger drivers carried too much junction capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 16 Cu drivers were drawn as one finger each, whose drain area loaded the plate
node and slowed the step. The drivers are now folded into two to eight fingers with
the drain areas of a folded device.

The hold rails floated and glitched the plates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With hold high, the shared rails were left floating, and a comparator's decision
coupled through them into the first stages, so a plate moved by a few millivolts in
calibration. Each rail now has a small device that ties it to the opposite supply
while hold is high.

A sagging comparator fired the next clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast_hot a metastable comparator lifted both outputs together to about a third of
vdd, and the pass-transistor XNOR passed enough of that to fire the next comparator in
the ready bench. Keepers now hold the ready cell's inner node up, and the next clock
low, until one output is fully up.

The settling replica slowed bit 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A replica of the bit-1 driver that tells the ready cell when the 16 Cu step has
settled first hung on the bit-1 plate node itself and slowed it. The replica now has
its own driver, whose gate comes from the first ready cell's decided signal.

Bit 2 had not settled at comparator 3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the dac bench at slow_cold, bit 2 was 0.43 to 0.91 LSB from its final value when
comparator 3 fired, because the bit-1 step still rang on the shared reference and
ground. This needs the comparator's complements switching at the strength of a kit
inv_2 with dp and dn, and is open.

The bench started on a ramping reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first dac bench measured its first conversion while vrefp was still charging the
decoupling, and read a slow bit 1. Every bench that times the DAC now waits for the
supply and the reference to settle before its first edge.

The bits of the last conversion reached the next sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every trim at code 32, the conversion bench at typical found the threshold of
code 32 more than 0.8 LSB below zero. The top plates, saved at each sample, carried
45 mV of the previous conversion at the sample instant and 7 mV when comparator 1
fired, alternating with the last decision. Comparators 2 to 6 reset about 0.4 ns into
track, so their bits stepped the plates late in the track phase and the samplers had
no time to follow. The DAC now rests while the samplers track as well as while hold is
high (a kit nand2b gate of hold and the sampler hold), and the difference at the sample
fell below 0.1 mV.

The comparator was slow under the slice's real loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ready cell, the bit-1 first stages, the capture gate and wire on its outputs,
the first-cut comparator took 288 ps at 1 LSB and 506 ps at 0.1 LSB at slow_cold in
the comparator bench. Its 7 um tail integrated slowly, and the weak complement inverter
held the ready cell's XNOR low through dn. The tail is now 20 um, the latch PMOS 6 um
and each complement twice an inv_2's NMOS, for 264 ps and 419 ps with a 24 um pair.

A wide tail lifted the losing output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 20 um tail pulls both latch nodes to about 0.45 vdd before regeneration, and a
4.5 um buffer PMOS beside a 4 um latch PMOS then lifted the losing output to 0.59 vdd
at fast_hot. The latch PMOS is 6 um and the buffer PMOS 4 um, for 0.30 vdd.

A wide input pair shrank every DAC step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 24 um input pair saved 25 ps at slow_cold, but six such gates on each top plate
added about 20 Cu, and the conversion bench at typical put transition 48 near 13 LSB
instead of 16. A short run of the whole converter read every bit step at 0.82 of its
weight. The pair is back at 16 um, the fixed capacitor is gone and the unit capacitor
is 1.82 um square, which put transitions 48, 40, 36, 34 and 33 at 15.95, 8.12, 3.95,
1.90 and 0.82 LSB in the conversion bench at typical.

The trim step collapsed behind the wide tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wider tail and pair shortened the integration, and the trim step fell to 0.023 LSB
at slow_hot with 0.15 um units. Wider units restored it, though not in proportion to
their width, since the clock switches share the current. With 0.63 um units and the
16 um pair the trim bench gives 0.074 LSB at slow_hot and 0.120 LSB at fast_cold.

The late resets of comparators 2 to 6 stayed in the next sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Comparators 2 to 6 reset 1.3 ns into the 1.5 ns track at typical, because their
clocks fell 0.4 ns after rst through a 0.8 um NMOS in each ready cell and their 0.6 um
reset PMOS took another 0.4 ns. The pair's drains kicked the top plates too late for
the samplers to remove it, and a conversion at +0.06 LSB read -0.005 LSB on the plates
after one at -0.3 LSB. The ready cell's reset path and the comparator's reset devices
are wider, and the same sequence now reads within 0.003 LSB.

The bias boost stopped short or overshot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A switch in the source of the boost diode moved its current, so the boost ratio was
off, and both boost switches went into the drains. Released together, the boost
diodes let go before the boost PMOS legs, which kept pumping, and nbias overshot by
3 %, so the legs now stop one inverter earlier. A 40 fF timer ended the boost at
12.6 ns with nbias 20 % short, and the timer is 75 fF. With the final comparator and
trim sizes the whole run puts nbias within 1 % at 40 ns only at the fast corners, which
is open.

The sampler lost its boost to the kick capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drop device that pulls the switch gate to the bottom plate barely turned on at
slow_cold, because the lift gave its gate only about 0.6 V over a source at 1.0 V, and
turn-off waited about 250 ps for the late discharge. A 75 fF capacitor from the hold
phase to the gate now turns the switch off one gate after hold, but it loads the gate
node and couples the gate swing back onto the phase node, so the time constant at the
slow corners and the stress on the logic devices at the fast corners got worse. The
50 ohm source also charges the boot capacitor's bottom plate, which sets a floor near
90 ps on the time constant for these sizes. Both are open.

rst waited for the samplers to close again
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ck1's latch released only once a switch had closed again, so rst came 0.64 ns after
clk rose at slow_cold. A signal from the clock that falls two inverters after ck rises
now holds ck1 back, and rst is the inverse of ck1.

The clk pin edge was 140 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clk pin carries about 80 fF of pd-gate devices, on which the bench's buf_4 gave
140 ps edges at slow_cold against the 30 ps of the benches' rule. The benches drive clk
through a buf_16.

The capture deadline flagged a decision at 0.1 LSB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first deadlines, one and a half kit delay cells after each comparator's clock, came
0.44 ns after ck1 at typical, while comparator 1 took 0.32 ns near zero input and its
ready with the bit-1 settling replica 0.26 ns more. The late flag fired, bit 1 read 1,
and the conversion bench found the threshold of code 32 below -1 LSB. Each deadline is
now two delay cells, 0.7 ns at typical and about 0.9 ns at slow_cold.

The capture bench found no operating point at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the longer deadlines the bench's operating point of the kit flops failed at
slow_cold ("timestep too small"). The bench now ramps its supply, starts from zero with
uic and pulses rst before the first case, so every flop starts cleared.

The release of ck1 and the open detector lagged
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A chain of four inverters from ck held ck1 back after the capture, and with the six
flops loading ck it let ck1 fall 0.5 to 0.7 ns after ck at slow_cold. Two inverters
on a private copy of ck (ckx) now do it. The sampler's open detector, a 1 um pass
device into a weak inverter, lagged the switch gate by about 150 ps; it is now a 4 um
device into a 6 um pull-up.

Discharging the sampler gate from the hold edge overstressed the stack
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Driving the gate's discharge stack straight from hold, so that the switch turns off
sooner without the kick capacitor, put 1.52 to 1.62 V on the upper device at slow_cold,
and let the top plate sag through a half-on xpass, which drew vin down by 25 mV while
the switch was still on. The stack stays one stage behind hold, and the stress at the
fast corners is open.

Third cut
---------

The failures below were met while closing the chain at slow_cold. The runs named are
block benches and scratch runs of three to six conversions of the whole converter with
trims at code 32.

The common mode sank 35 mV a comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

As each comparator fired, its input pair's channel and falling drains took 16 to 25 fC
from each top plate, so the common mode fell from 0.67 V at ck1 to 0.50 V at ck6 at
typical, and at slow_cold comparators 5 and 6 took 0.43 and 0.61 ns to decide 1 to
2 LSB. A 16 fF capacitor from each comparator's clock to each top plate now returns
that charge as the clock rises (and cancels the reset kick as it falls), and the DAC
unit grew from 1.82 to 2.27 um so that the switched 62 Cu stay the same part of the
plate. The common mode now moves by +13 mV at slow_cold and -33 mV at fast_hot from
ck1 to ck6, and comparators 2 to 5 decide 1.5 LSB or more within 0.25 ns at slow_cold.
A first size of 14.5 fF held slow_cold flat but left 45 mV of droop at fast_hot, where
the kick is largest.

The grown plate slowed bit 2 and the samplers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the larger unit and the faster ready cells, bit 2 had moved only 5.3 of its 8 LSB
when comparator 3 fired at slow_cold, and the samplers, which start tracking late in
the 1.5 ns track at slow_cold, kept about half of a 0.5 LSB change from the previous
sample.

Wire on the comparator outputs cost 0.2 ns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first estimate of 80 um of wire (8 fF) on dp, dn, dpb and dnb of every comparator
slowed every decision and ready cell at slow_cold, about 0.2 ns in all. The floorplan
puts each bit's first stages at the slice's edge facing the array, about 30 um from the
comparator, and adc_core carries 3 fF on each of these nets.

The ready cell waited for the complement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The XNOR passed each decision through a PMOS whose gate was the falling complement, so
decided rose only after the comparator's complement inverter had switched. Each rising
output now also reaches decided through gates that are already open (a PMOS gated by
the other output, an NMOS gated by its own complement), which took 25 ps off at
slow_cold; with a 16 um reset foot the ready delay fell by about 40 ps a bit. A
falling-output XNOR gated by dp was slower (0.254 ns), and wider fire-gate or driver
devices slowed the cell by their own load.

The stronger keepers fought the sag case and the fallback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the open pass gates, decided sat at about 0.42 vdd for longer in the sagging case,
and at fast_hot the 0.6 um keeper pair lost to the stack and the next clock rose to
1.31 V. The pair is now 1.2 um (peak 0.11 V). That pair then held the fallback back by
83 ps at slow_cold, so the fallback NMOS grew from 0.8 to 1.1 um.

The sampler's boost and start, third attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Removing the kick capacitor and doubling the lift capacitor raised the boost but left
the drop device, with body effect at a 1.0 V input, unable to pull the gate down, and
the late discharge put 1.56 to 1.68 V on the upper stack device. A 2 um follower cut
the settling tail at slow_cold from 1.69 to 1.28 ns but drained the lift at hold and
cost 4.5 dB of SFDR at typical. A 32 um switch gained 8 ps of tau at slow_cold but
moved the pedestal 11 mV away from the shorting switches'. The boot capacitor grew from
24 to 30 um square, which put SFDR at about 49 dB at typical and the slow corners but
raised the pedestal and lowered SFDR at the fast corners.

The DAC drivers were sized for the old unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the unit grown to 8.1 fF, bit 2 was still 2.5 to 3 LSB short of its step at ck3
at slow_cold. The first stages and plate drivers of bits 1 to 5 grew by 1.25 to 2.5
times (bit 1's low half now a 40 um PMOS), after which the chain at slow_cold puts bit 2
within 0.08 to 0.25 LSB at ck3. The block bench still reads 1.0 to 1.8 LSB there, and
the two have not been reconciled.

The restoring devices held the plates off rest
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the plate drivers had grown, the first stages' 0.3 um restoring devices left the
bottom plates 2 to 4 LSB from rest at the next sample, and codes came out wrong. The
restoring and hold devices of bits 1 to 3 are now 1 to 3 um. The plates still take
0.53 to 0.98 ns to return to rest, and at slow_cold the next sample is up to 0.35 LSB
further off than before the drivers grew.

A large header on the hold pin delayed the rest gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Tripling the hold rails' header straight on the hold pin made the core's rest gate take
0.9 ns to fall at slow_cold, so quiet was still at vdd when comparator 1 decided, bit 1
switched only one side, and the plates stepped by -8 LSB with the common mode 75 mV
down. hold now drives the rails through the DAC's own inverter pair.

The sampler for the grown plate, fourth attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the 1.5 times plate a 36 um switch with a 36 um boot capacitor gained 8 ps of tau
at typical but cost 2 dB of SFDR (49.1 to 47.1 dB) and moved the pedestal from -27 to
-41 mV; a 48 um switch gained 15 to 25 ps at slow_cold. A smaller kick capacitor tracked
earlier but put 1.42 to 1.70 V on the upper stack device. Shorting switches scaled by
1.5 moved 7 to 42 mV away from the sampler's pedestal, since the calibration boost is
lower. The sizes went back, and the tail of the step at slow_cold draws about three
times the current that the plate's capacitance accounts for, which is not explained
yet.

The benches read the previous code at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The converter benches read the code register 0.4 ns after the source's rising edge,
but at slow_cold and slow_hot its outputs settle about 0.53 ns after it (0.10 ns in the
clk pin's buffer, then the register clock and the flops), so every code was read one
conversion late. The wake found no valid code within 1 LSB although each code matched
the level before it, and the conversion bench's searches saw codes out of order. The
benches now read 0.65 ns after the edge and set the next input at that moment, still
before the samplers turn on at the slow corners.

The trim bench left a comparator undecided at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's last halvings put a level within a fraction of a millivolt of the
threshold, and with the trim DAC's segments regrouped one comparator at slow_cold still
had both outputs near 0.4 V when the bench read them 0.95 ns after its clock, so the
run stopped with no decision. The bench now reads every decision 1.95 ns after the
clock.

Sequencer
---------

The sequencer's clock ran through conversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power row first took its figure from adc_core alone, 1.86 mW in the sine run, but
the sequencer takes the converter clock, and nothing stopped that clock once the search
had ended. Its 95 registers and the 25 buffers of its clock tree switched on every edge
through conversion, although no register changes until the next wake. With the routed
sequencer in the sine bench, on the kit's transistors in its state after a wake, the
sequencer drew 1.09 mW and the macro 2.95 mW against the 2.0 mW limit (a scratch
`signoff sim` of the sine bench at typical on the netlist without a gate). Every
register except the pd synchroniser is now clocked through the kit's latch gate
sg13g2_lgcp_1, enabled from the synchroniser's release until valid rises, and the same
bench gives 0.07 mW for the sequencer and 1.93 mW in all.

The first flow run with the gate built a clock tree on clk as well, which balanced the
two synchroniser flops against the gated registers with twelve sg13g2_buf_8 that still
switched on every edge, and a two-period scratch run on transistors put 0.24 mW in the
sequencer. The flow now builds the tree behind the gate alone, so clk drives only the
gate and the synchroniser.

Power-down
----------

Every block leaked at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every block on vdd the powerdown bench gave 12.3 uA at fast_hot against the 3 uA
limit. A scratch operating point in power-down, read device by device, put the current
in the off devices of every block: about 0.5 uA in each comparator, 0.37 uA in each
trim DAC, 0.3 uA in each ready cell, 1.4 uA in the code register, 1.3 uA in the DAC and
0.8 uA in the clock generator. The thin-oxide devices leak about 12 nA/um there, and no
single block held enough of it to be mended alone. Every block except the bias now runs
from a switched supply behind an 8 mm thick-oxide PMOS, which leaks 0.95 uA at fast_hot
against about 11 uA for the 0.9 mm thin-oxide switch of the same resistance.

The switched supply floated up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the switch off and nothing else on it, the switched supply rose to 0.14 V on the
switch's own leakage. The DAC's first stages passed that level to the plate NMOS gates,
every plate PMOS was on, and 14 uA flowed from vrefp. A 2 um NMOS now clamps the supply
to vss in power-down. The plate NMOS gates then floated 50 mV above vss, and the plate
drivers still drew 3 uA from vrefp, so a thin-oxide PMOS now cuts vrefp from the DAC,
with its gate at vdd, above vrefp. The macro draws 1.46 uA at fast_hot.

The code register rose with the switched supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wake bench reads the code register from the first period after the release of pd.
At slow_cold the switched supply ramps from 28 to 33 ns, and every dout bit read 0.41 V
at 28 ns, so the run stopped. Releasing the register's reset from the supply's level
did not help, since the flops' outputs sit between the rails whatever their reset
while the supply is near the threshold (0.29 V). The reset now ends 9 to 15 ns after the
supply passes half of vdd, and until then an NMOS on each dout holds it low.

The sine bench measured the switched supply's start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sine bench converted from the first period after the supply ramp. With the switch
its power window took in the charging of vddcore's 40 pF and of the reference's 8 pF,
and its first two codes fell inside the register's power-on reset, so a scratch run at
typical gave 2.25 mW and a fit error of 52.8 LSB. The bench now holds the clock low for
six periods first, as the conversion bench does, and gives 1.92 mW and 0.78 LSB.

Model
-----

Codes 0 and 63 sat off the trim line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's trim run, one comparator at eleven codes, put code 0 at +41.5 mV at typical
where the line of the other codes gives about +65 mV, so code 1 lay 22 mV above code 0
and the trim DAC was not monotonic at either end. At code 0 no unit sits on the xp
side, so drainp floated through reset, the clock switch's turn-off took it to -0.12 V,
and as the clock rose that node pulled charge from xp. Code 63 did the same on the xn
side. One unit on each side now stays on with its gate at nbias, so neither node
floats, and codes 0 and 63 give +64.4 and -64.4 mV at typical, in order with codes 1
and 62 and within three steps of the line. The search reaches either end only for an
offset of about 16 sigma.
