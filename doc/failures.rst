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
