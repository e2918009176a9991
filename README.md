# Spenra

Spenra is a 6-bit, 200 MS/s loop-unrolled asynchronous SAR ADC hard macro in IHP
SG13G2, one slice of the interleaved receiver ADC of an automotive Ethernet PHY. Two
bootstrapped switches sample a 1.2 Vppd differential input on the top plates of a
binary cap_cmim DAC. Six StrongARM comparators sit on those top plates, one for each
bit, and fire each other through ready cells, so no SAR logic sits in the loop. The
buffered decision of comparator k drives the bottom plates of DAC bit k directly.
Every comparator carries a 6-bit current-steering trim that a SystemVerilog sequencer
searches on every wake from power-down, with the top plates shorted to the conversion
common mode.

```
 vinp --[sampler]--+                 vcm --[shorting switches, in every slice]--+
 vinn --[sampler]--+-- topp, topn -----------------------------------------------+
                   |                                                             |
                [ dac ] <-- dp1/dn1 .. dp5/dn5 -- [slice 1]-rdy-[slice 2]- .. -[slice 6]
                   ^ hold                          slice = comparator, trim DAC,
 clk --[pd gate, clock and reset, cal gate driver]--> ck1, rst, boost   shorting switches, ready cell
 ibias --[bias]-- nbias --> trim DACs          six bits --> [code register] --> dout[5:0]
 pd --> pd gate, bias, sequencer reset         dout --> [sequencer] --> trim[35:0], cal, hold, valid
 pd --[power switches]--> vddcore (every block but the bias), vrefcore (dac reference)
```

This is the third cut of the circuit. Comparator 1 fires from the switch gates once the
samplers (or, in calibration, the shorting switches) are off, each ready cell is a
double pass-transistor XNOR on the comparator's buffered outputs with an RS reset and
its own clock driver, and the code register reads each comparator against a deadline.
A 16 fF capacitor from each comparator's clock to each top plate returns the charge
that the comparator's input pair takes from the plates as it fires, so the top-plate
common mode holds through the conversion, and the DAC unit grew to 8.1 fF with its
drivers so that the plate stays 96 Cu with 62 Cu switched. The trim DAC switches its
top two bits as three thermometer segments of 16 units. In power-down a thick-oxide
switch cuts the supply of every block except the bias, and a second switch cuts vrefp
from the DAC (Power-down). The open rows are listed in signoff/pending with their
reasons.

## Results

Figures come from the schematic netlists (the slice is not drawn yet). The wake, sine,
powerdown, model and block figures come from `.ci/run` in a fresh clone of commit
d5f14bd, whose `signoff run signoff/spenra.toml` ended SIGNOFF OPEN. The conversion
figures come from `signoff sim benches/long.toml conversion` on ce1adc2's circuits, and
the offset and codewidth figures from `signoff sim benches/long.toml offset codewidth`
in a clean clone of ce1adc2 (Benches). Those circuits lack the trim DAC's two always-on
units, which moved the trim's end codes outward (the range grew from 9.1 to 15.4 sigma
to 12.6 to 20.4 sigma) and the trim step by 0.002 LSB at most.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| conversion_spare | at least 0.4 ns | 1.50 ns typical, 2.14 ns fast_cold, 1.98 ns fast_hot | all | open |
| conversion_spare | at least 0.4 ns | 0.15 ns slow_cold and 0.31 ns slow_hot in the stage table; the searches of transitions 32 and 48 did not close, nor 40 at slow_hot, so the bench gave no figure | slow | open |
| wake_time | at most 600 ns | 237 to 252 ns | all | met |
| function_corners | at most 1 LSB | 0 LSB typical, 1 LSB at the other corners | all | met |
| function_typical | at most 1.0 LSB | 0.78 LSB | typical | met |
| power | at most 2.0 mW | 1.92 mW, the macro with its sequencer: adc_core 1.86 mW in the sine run and the routed sequencer 0.06 mW in conversion | typical | met |
| powerdown_current | at most 3 uA | 1.46 uA | fast_hot | met |
| residual_offset | at most 0.15 LSB | slow_hot 0.009 to 0.197 LSB (three of six over); fast_cold 0.084 to 0.159 LSB in four samples (one over), and two samples with a comparator beyond 1.5 LSB | slow_hot, fast_cold | open |
| code_width_low, mid, high | 0.5 to 1.5 LSB | typical 1.25, 0.97, 0.75; fast_cold 1.16, 0.94, 0.78; fast_hot 1.25, 0.91, 0.69; no figure at the slow corners, where transition 16 lies more than 1 LSB from ideal | all | open |
| dnl | at most 0.5 LSB | 0.24 to 0.38 LSB (model) | all | met |
| missing_codes | 0 | 0 (model) | all | met |
| sndr | at least 33 dB (stretch 35 dB) | 35.73 to 37.16 dB (model) | all | met |
| model_agreement | at most 0.15 LSB | the model's widths of codes 15 and 47 lie about 0.25 LSB from the transistors' at typical | all | open |
| logic_bench, logic_reset, flow rows | | 0, 0, 0.226 ns, 0.068 ns, 0 | | met |

The sine bench gives the supply power of the whole macro. adc_core's supply current
over its 40 conversions is added to that of the sequencer, whose routed netlist from
the stock flow (with its extracted wire capacitance, on the kit's transistors) is
started in the state that a gate-level wake leaves and clocked for 8 periods with the
sine run's codes on dout. The sequencer's registers are clocked through the kit's
latch gate only during the search, so in conversion only the gate and the pd
synchroniser see the clock. Without the gate the same bench gave 1.09 mW for the
sequencer and 2.95 mW in all (doc/failures.rst).

### Power-down

In power-down the macro draws 1.46 uA at fast_hot with the clock running and 1.40 uA
with it held (powerdown bench). Every block except the bias runs from vddcore, which
an 8 mm thick-oxide PMOS switch (sg13_hv_pmos) in the power block feeds from vdd, with
2.8 ohm at the slow corners and 40 pF of gate capacitance on vddcore. A 2 um NMOS clamps vddcore to vss in
power-down, and a 1.2 mm thin-oxide PMOS, whose gate is then at vdd and above vrefp,
cuts vrefp from the DAC and its 8 pF. The code register stays in reset until 7 to 20 ns
after vddcore has passed half of vdd, and an NMOS on each dout holds it low until then,
because the flops' outputs sit between the rails while vddcore passes the threshold.
The leakage bench meters each part at fast_hot with the clock held:

| Part | Current at fast_hot |
|---|---|
| power block (switches, their driver and the power-on reset), from vdd | 1.10 uA |
| bias, from vdd | 0.16 uA |
| ibias pin | 0.07 uA |
| vrefp, through the reference switch | 0.12 uA |
| all | 1.45 uA |

The blocks behind the switch sit at 0.7 mV. Before the switch they leaked 12.3 uA in
all, about 0.5 uA in each comparator, 0.37 uA in each trim DAC, 0.3 uA in each ready
cell, 1.4 uA in the code register, 1.3 uA in the DAC and 0.8 uA in the clock generator
(doc/failures.rst). At wake the switch gate falls over 20 to 30 ns through a weak
pull-down, so that vddcore ramps in about 5 ns with an inrush of 8 mA at slow_cold,
20 mA at fast_hot and 25 mA at fast_cold, and reaches 90 % of vdd 9 ns (fast_hot) to 22 ns (slow_cold) after
the release of pd, inside the sequencer's 50 ns bias wait. The switches cost the chain
20 to 30 ps at the slow corners. In scratch runs of ten conversions at trims of 32,
with and without them, the start of a conversion at slow_cold moved from 416 to 425 ps
and the spare of a full-scale conversion from 0.64 to 0.62 ns, with vddcore at most
10 mV below vdd, and in the review's runs at 0.1 LSB above mid-scale the sixth decision
came 32 ps later at slow_cold and 25 ps later at slow_hot.

The project's own rows hold the plan's block budgets.

| Row | Limit | Figure over the five corners | Status |
|---|---|---|---|
| sampler_tau | at most 100 ps | 111 to 204 ps (147 typical) | open |
| sampler_settle | at most 1.0 ns | 0.86 to 1.73 ns | open |
| sampler_sfdr | at least 48 dB | 43.6 to 50.5 dB (below at the fast corners) | open |
| sampler_vgs, vgd, vds | at most 1.32 V | 1.53, 1.50 and 1.53 V at fast_cold | open |
| trim_step | 0.055 to 0.12 LSB | 0.074 to 0.118 LSB | met |
| trim_range | at least 5 sigma | 12.6 to 20.4 sigma | met |
| capture_deadlines | 0 cases | 0 | met |
| bias_path_current | at least 9.8 uA | 9.83 to 10.25 uA | met |
| bias_settle | at most 1 % | 0.29 to 2.32 % (over at the slow corners) | open |
| bias_power | at most 50 uW | 38 uW | met |

At typical the conversion bench's stage table gives a start of 272 ps, decisions of
227 ps at 0.1 LSB for comparator 1, ready delays of 232 to 235 ps for bit 1 (with its
settling replica) and 134 to 150 ps for the others, and the top-plate common mode
within 11 mV of 0.689 V near the transitions and 18 mV at the ends of the range. At
slow_cold the start is 0.43 ns, the ready delays 0.35 ns for bit 1 and 0.21 to 0.23 ns
for the others, and comparator 1 takes 0.37 to 0.48 ns at 0.1 LSB. At both slow
corners the same input converts differently after different codes (in the run of
89f775b the search of transition 32 saw -0.14 LSB give 31 after -0.34 LSB, with the
threshold found near -0.24 LSB), so the searches of transitions 32 and 48 do not close,
nor 40 at slow_hot on the switched supply; signoff/pending lists this as
conversion_memory. At slow_cold comparator 3 took 0.63 ns at 0.1 LSB above the
threshold that the search found for transition 40.

The residual offsets reach 2.6 trim steps at slow_hot and 1.3 at fast_cold, and in
two fast_cold samples one comparator lies beyond 1.5 LSB. In most samples several
comparators read the same threshold, which points at a difference between the
calibration and conversion conditions (the sampler's pedestal is about 20 mV larger
than the shorting switches' at the fast corners); this has not been traced.

After a wake the sequencer left every trim at 31 at typical and the fast corners and
at 32 at the slow corners.

### Model

The model (doc/model.rst) converts with the loop-unrolled algorithm on numbers from
block runs at each corner: the residue steps of the five DAC bits on the top plates'
real load, the trim DAC's threshold at eleven codes, the offset sigma of the pair and
latch, the comparator's noise (an estimate from `.noise`), the unit current's recovery
after a trim step and the sampler's gain and harmonics at 95 MHz. It draws 200 converters with cmim mismatch and comparator offsets,
runs the sequencer's search on each with noise, and converts a -0.5 dBFS sine near
95 MHz with 20 of them and 0.5 ps rms jitter. `make model-plot` writes
doc/plots/model.png, the worst converter's DNL and the lowest SNDR's spectrum at
typical. The figures below come from the model bench in the CI run of d5f14bd.

| Corner | Largest \|DNL\| (LSB) | Missing codes | Lowest SNDR (dB) | Comparator noise (mV rms) | Largest residual offset (LSB) |
|---|---|---|---|---|---|
| typical | 0.277 | 0 | 36.69 | 1.82 | 0.24 |
| slow_hot | 0.377 | 0 | 35.73 | 2.42 | 0.35 |
| slow_cold | 0.283 | 0 | 36.45 | 1.71 | 0.27 |
| fast_cold | 0.257 | 0 | 37.16 | 1.33 | 0.19 |
| fast_hot | 0.237 | 0 | 37.05 | 1.58 | 0.21 |

At typical the block runs give residue steps of 16.08, 8.06, 4.03, 2.02 and 1.01 LSB,
an offset sigma of 3.87 mV and a third harmonic of -60.6 dBc on one side. The noise is
an upper bound from `.noise` (doc/model.rst). Were all of it the pair's it would be 0.60
to 0.96 mV, within the plan's 1.0 mV, and the bound that the model takes is over it at
every corner. After a search step that moves 96 unit gates the unit current is 0.58 to
0.74 of its settled value at the first vote and 0.90 to 0.93 at the eighth, and the
model's search sees the trial's shift shrink accordingly. The wake lasts 48 cycles
without noise and up to 60 to 63 with it (315 ns). The model's residual offsets stay
within 0.35 LSB, where the transistor offset runs left comparators beyond 1.5 LSB in
two of ten samples (residual_offset), so the dnl and missing_codes rows met here stand
on that row. The model's widths of codes 15, 31 and 47 are 0.99, 0.96 and 0.99 LSB at
typical, where the transistors give 1.25, 0.97 and 0.75 LSB, so what moves transitions
16 and 48 on transistors is not in the model, and model_agreement is open. The model's
trim run found codes 0 and 63 of the trim DAC 24 mV off the line of the others at
typical, and one always-on unit on each side of the trim DAC mended it
(doc/failures.rst).

The circuit faults are patches that signoff applies to a copy, a unit of DAC bit 2
wired to the other top plate and the legs of trim bit 3 swapped between the sides.
`make model` at typical then misses the dnl and missing_codes rows: in the fault check
of the CI run of d5f14bd it gave 1.23 LSB, 2 missing codes and 32.5 dB for the DAC unit,
and 1.59 LSB and 4 missing codes for the trim leg.

### Crossed corners

The block benches also ran outside CI at six crossings of the specification's ranges:
ss at -40 C and 1.32 V, ff at 125 C and 1.08 V, and each locked corner's transistors
with the resistors and capacitors at the opposite corner (bcs at the slow corners, wcs
at the fast ones). A scratch configuration that adds these corners to
signoff/spenra.toml ran the sampler, trim, capture, bias, comparator, ready, dac and
start benches on 854f75d, whose blocks ce1adc2 leaves unchanged, and the bias and
powerdown benches on ce1adc2. The misses are listed in signoff/pending under
crossed_corners. The trim step is 0.151 LSB at ss, -40 C, 1.32 V, where the clock
switches that set it conduct harder, and the bias settles to 2.68 % at slow_cold and
2.98 % at slow_hot with bcs passives, against 2.20 % and 2.24 % with their own. The
sampler's SFDR is 47.7 to 47.8 dB at ff, 125 C, 1.08 V and at the slow corners with bcs
passives, where the locked corners give 49.1 to 50.5 dB, and 46.8 dB at fast_cold with
wcs (44.9 dB with its own), and its peak terminal voltage reaches 1.55 to 1.56 V at the
three crossings at 1.32 V. The comparator bench gives no decision at 0.1 LSB at ss, -40
C, 1.32 V and at ff, 125 C, 1.08 V, as at the fast corners. The capture bench passes at
all six, and the start, ready and dac benches give figures within a few percent of the
spread of the locked corners. The powerdown bench gives 1.80 uA at ff, 125 C, 1.08 V,
where vrefp sits only 0.18 V below the reference switch's gate. The model bench ran at
the same six crossings on the working tree after 591f80e, with the offset sigma's latch
referral taken from the locked corner of the same transistors and temperature, since
the table holds the locked corners only. It gives a largest \|DNL\| of 0.23 to 0.42 LSB
(0.42 at slow_hot with bcs passives), no missing code and an SNDR of 35.9 to 36.8 dB.
Its trim run puts code 0 at +101 mV at ss, -40 C, 1.32 V, which set the run's window at
+-150 mV. The whole converter has not been run at a crossing.

## Sign-off

The project needs the `signoff` command, installed on the machine, which judges every
row of signoff/spenra.toml. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

| Command | What it does |
|---|---|
| `make wake` | a wake from power-down and the first eight codes at typical, with the sequencer co-simulated |
| `make check` | the Python tests, the tables and `signoff run signoff/spenra.toml`, then prints signoff/pending |
| `make sine`, `make powerdown` | one bench at its corner |
| `make conversion` | the conversion bench at typical, from benches/long.toml |
| `make offset`, `make codewidth` | the mismatch run and the transition benches, from benches/long.toml |
| `make long` | the tables and `signoff run benches/long.toml`, every bench of the CI run and the three long ones |
| `make model`, `make model-plot` | the model at typical, and its plot doc/plots/model.png |
| `make logic` | the sequencer's Icarus bench and reset test, and the ORFS flow |
| `make tables` | the gm/ID and comparator-delay tables and doc/plots/gmid.png |

A bench target runs in build/ under the bench's name, prints signoff's verdict and then
the bench's own report (the trims found, the first codes with their errors, the
thresholds or the stage table), and fails when a row of that bench is missed.

The tools are the machine's own: ngspice 45 with the kit's OSDI models, Icarus
Verilog (benches/icarus.py finds the one whose version matches the libvvp that
ngspice's d_cosim loads, and the Makefile fails clearly without it),
OpenROAD-flow-scripts in $FLOW_HOME and the kit in $PDK_ROOT/ihp-sg13g2. `.ci/run`
installs pytest, numpy and matplotlib from PyPI and calls `make check`.

## Benches

CI runs `make check`, whose `signoff run` judges signoff/spenra.toml with the wake,
sine, model, logic, flow and block benches. The model bench (benches/model.py) makes
five block runs at its corner (the sampler bench's deck, benches/model/weights.sp,
benches/model/settling.sp and the trim-code and noise decks that spenra/trimcode.py and
spenra/noise.py write) and then the model, which takes a few seconds. The conversion, offset and codewidth benches are
in benches/long.toml, which includes that configuration, and run by `make conversion`,
`make offset`, `make codewidth` or, together with every other bench, `make long`. They
took about 890 of the 1220 bench minutes of the clean-clone run of 745c9a0, every row
that they judge is pending, and with them the whole run does not fit in CI's 120
minutes on eight cores. In CI those rows fail for want of a bench, as pending rows.

Minutes of one run, read from the start and end of each run's folder, in the runs of
ce1adc2 and 89f775b and in the clean-clone run of b9b3c6b. The machine ran the runs of
89f775b about half as fast as the others. With at most eight single-threaded runs on
eight cores, wall time and CPU time are close: in the CI run of ce1adc2 the wake runs
counted 14.1 to 17.2 CPU minutes against 14.5 to 17.5 of wall time, and the sine bench
15.7 CPU minutes against 13.7, since the flow inside it uses more than one thread.

| Bench | Deck or script | Corners | Configuration | ce1adc2 | 89f775b | b9b3c6b |
|---|---|---|---|---|---|---|
| conversion | benches/conversion.py, six idle slots while the bias boost ends, a threshold search of 38 to 64 conversions at a 50 ps step, then 14 timed conversions at 10 ps | all | long | 16.4 to 17.4; 22.7 and 23.4 at the slow corners | 31.5 to 34.6; 41.5 and 46.5 at the slow corners | 18.8 to 26.5 |
| wake | benches/wake.py with the sequencer in Icarus, until eight valid codes | all | CI | 14.5 to 17.5 | 33.0 to 38.6 | 16.1 to 19.0 |
| offset | benches/offset.py with the sequencer, search then an adaptive readout of 9 to 28 conversions | slow_hot, fast_cold, 6 samples | long | 15.4 to 16.7 slow_hot, 17.9 to 20.9 fast_cold | 28.2 to 31.9 slow_hot, 34.6 to 48.2 fast_cold | 16.2 to 27.5 |
| codewidth | benches/codewidth.py, trim search then bisection of six transitions in 42 conversions | all | long | 24.2 to 28.7; 17.0 and 17.7 at the slow corners, which stopped at their window check | 47.3 to 53.9; 32.4 at slow_hot, which stopped at its window check | 18.6 to 39.6 |
| model | benches/model.py, five block runs at the corner (sampler, DAC steps, trim at eleven codes, comparator noise, trim recovery) and the numpy model | all | CI | 6.7 to 8.5, in the CI run of d5f14bd | | |
| sine | benches/sine.py, six idle periods and then 40 conversions of a -0.5 dBFS 95 MHz sine by adc_core, and alongside them the ORFS flow on the sequencer, its gate-level wake in Icarus and 8 periods of the routed sequencer in conversion | typical | CI | 13.7 | 30.6 | 27.2 CPU, in a scratch run at 08aaba5 |
| bias | benches/bias.sp, six trim DACs on one bias | all | CI | 2.0 to 2.6 | 5.6 to 6.8 | 3.1 to 3.4 |
| trim | benches/trim.sp, one comparator with its trim DAC at four codes | all | CI | 1.0 to 1.1 | 2.3 to 2.9 | 1.0 to 1.2 |
| sampler, capture, powerdown | block benches | all, powerdown fast_hot | CI | 0.7 to 1.8 | 2.0 to 3.4 | 0.9 to 1.7 |
| logic, flow | Icarus, and ORFS on sg13g2_stdcell | one | CI | 0.0 and 2.5 | 0.0 and 6.2 | 0.0 and 2.3 |

`.ci/run` in a fresh clone of d5f14bd, which adds the model bench and the two circuit
faults, with an empty HOME, took 40 minutes of wall time (06:42 to 07:22), over CI's
aim of 30, and ended SIGNOFF OPEN with 18 of 31 rows met and its three faults caught.
The spec check took 1264 s and its bench runs about 150 minutes, 38 of them in the
model bench and 72 in the wake. The fault check took 1031 s, since `make model` at
typical runs once on a clean copy and once on each circuit fault. `.ci/run` in a fresh clone of ce1adc2, with an empty HOME, took 20 minutes of wall time
(00:43 to 01:02) and ended SIGNOFF OPEN with 15 of 31 rows met, its bench runs about
121 minutes in all. The wake at fast_cold was the longest, at 17.5 of its 60 minutes.
The conversion bench ran on ce1adc2's circuits beside other work, 97 minutes in all,
and the offset and codewidth benches in the clean clone with eight cores from 01:04 to
02:02, 325 minutes in all (offset 212, codewidth 113), none at its time-out. The whole
of the CI run and the three long benches, about 540 minutes, is half as much again as
the 360 of the plan. `.ci/run` in a fresh clone of fcf5f35, which adds only documents
and netlist comments, took 20 minutes (02:04 to 02:23), ended SIGNOFF OPEN with the
same values, and its bench runs took about 119 minutes. In the runs of 89f775b CI had
taken 42 minutes of wall time and its bench runs 282 minutes, and the three long
benches 846.

A whole-converter deck costs 3.3 to 7.5 CPU seconds a simulated nanosecond on this
machine, whose speed has varied by about two: 3.3 over the wake run at typical in the
CI run of ce1adc2, 5.3 in a scratch run of the first 30 ns of the wake deck at typical
alone, and 7.5 over the whole wake run at typical in the run of 745c9a0. A perf profile of the
deck's first 14 ns puts about 60 % of the samples in the PSP model's code and the maths
library that it calls. Sparse and KLU, a 50 ps step cap and looser absolute tolerances
changed the scratch deck's CPU time by 10 % or less. The trim DAC's two-bit thermometer
took 52 transistors out of each slice, about 300 in all, which cut a scratch deck of
three conversions from 89 to 73 CPU seconds. The block benches of the comparator, ready
cell, DAC, start and leakage carry no row, so `signoff run` skips them; `signoff sim`
runs them.

### Step control

The converter decks use Gear integration at reltol 1e-3 with ngspice's default charge
tolerance. A scratch deck of three conversions at +0.3 LSB at typical was run at
several settings and compared, clock edge by clock edge, with a run at a 5 ps step cap
and reltol 1e-4:

| Setting | CPU seconds | Largest edge difference |
|---|---|---|
| Gear, 50 ps cap | 74 | 8 ps |
| Gear, 10 ps cap | 112 | 6 ps |
| trapezoidal rule, 50 ps cap | 51 | 72 ps, growing along the chain |
| trapezoidal rule, 10 ps cap | 100 | 3 ps |
| Gear, 50 ps cap, charge tolerance 1e-13 C | 41 | 61 ps |

A charge tolerance of 1e-13 C also moved the threshold that the conversion bench's
search finds for code 48 by 0.04 LSB at typical, so no looser setting is used. The
searches run at a 50 ps cap and the timed conversions at 10 ps. Quartering that 10 ps
step moved each spare by 6 ps in a scratch run of two conversions at slow_cold (0.313
to 0.319 ns and 0.336 to 0.342 ns), with the codes unchanged.

The sine bench's sequencer run (8 periods at a 50 ps step with a 1 ns cap) gave
0.06918 mW, and its own deck at a 12.5 ps step with a 250 ps cap gave 0.06919 mW in a
scratch run at typical.

A deck with a bridge makes ngspice cut trtol from 7 to 1, and the co-simulated benches
set xtrtol to 7 to keep the default. Two scratch runs of the wake bench at typical, one
at each setting, on the second cut's circuits with the present trim DAC, found the same trims (31 for all six), the same wake time (242.4 ns)
and the same first codes and errors; nbias at the end of the bias wait was 0.57 % and
0.51 % from final, and trtol 1 took 45.3 CPU minutes against 21.5. The offset and
codewidth benches have not been compared.

## Documents

- doc/design_review.rst, the review of the plan and how each finding is covered.
- doc/failures.rst, the design failures met while bringing the circuit up.
- doc/model.rst, the converter model, its equations and block runs.
- doc/sequencer.rst, the sequencer's ports, wake sequence and flow.
- doc/trim_and_codewidth.rst, the trim and codewidth benches and the trim figures.
