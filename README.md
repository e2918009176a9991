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
```

This is the second cut of the circuit. The chain was rebuilt for the slow_cold
budget: comparator 1 fires from the switch gates once the samplers (or, in
calibration, the shorting switches) are off, each ready cell is a double
pass-transistor XNOR on the comparator's buffered outputs with an RS reset and its own
clock driver, the DAC's predrivers have a fan-out of about four with hold gating on
shared rails, the DAC rests while the samplers track, and the code register reads
each comparator against a deadline. The converter meets its spare, wake time and
first-code error at typical and at the fast corners. At slow_cold the chain is still
up to 0.3 ns longer than the window, the sampler misses its time constant at the slow
corners and its stress limit at fast_cold, and one conversion of the whole converter
costs about 30 CPU seconds, so the offset and codewidth benches do not finish inside
a bench's time. signoff/pending lists every open row and part with its reason.

## Results

Figures come from the schematic netlists (the slice is not drawn yet). The whole run
is `.ci/run` in a fresh clone of commit 930a22a, whose `signoff run
signoff/spenra.toml` ended SIGNOFF OPEN. The slow_cold stage figures come from a
scratch run of five conversions on the same circuits, since no conversion bench
finishes there.

| Row | Limit | Figure | Corner | Run | Status |
|---|---|---|---|---|---|
| conversion_spare | at least 0.4 ns | 1.26 ns typical, 1.85 ns fast_cold, 1.89 ns fast_hot | all | whole run | open |
| conversion_spare | at least 0.4 ns | the sixth decision up to 0.29 ns after the capture | slow_cold | scratch run | open |
| wake_time | at most 600 ns | 237 ns typical, 242 ns fast_cold, 237 ns fast_hot | all | whole run | open |
| function_corners | at most 1 LSB | 1 LSB typical and fast; at both slow corners no valid code within 1 LSB | all | whole run | open |
| function_typical | at most 1.0 LSB | 0.55 LSB | typical | whole run | met |
| power | at most 2.0 mW | 1.51 mW | typical | whole run | met |
| powerdown_current | at most 3 uA | 11.6 uA | fast_hot | whole run | open |
| residual_offset, code widths | | no figure, the benches do not finish in 20 minutes | | whole run | open |
| dnl, missing_codes, sndr, model_agreement | | model not built | | | open |
| logic_bench, logic_reset, flow rows | | 0, 0, 0.417 ns, 0.065 ns, 0 | | whole run | met |

The project's own rows hold the plan's block budgets.

| Row | Limit | Figure over the five corners | Status |
|---|---|---|---|
| sampler_tau | at most 100 ps | 82.7 to 166.1 ps (110 typical, 156 and 166 slow) | open |
| sampler_settle | at most 1.0 ns | 0.74 to 1.68 ns | open |
| sampler_sfdr | at least 48 dB | 44.7 to 49.9 dB | open |
| sampler_vgs, vgd, vds | at most 1.32 V | 1.52, 1.48 and 1.52 V at fast_cold | open |
| trim_step | 0.055 to 0.12 LSB | 0.074 to 0.120 LSB | met |
| trim_range | at least 5 sigma | 8.9 to 15.3 sigma | met |
| capture_deadlines | 0 cases | 0 | met |
| bias_path_current | at least 9.8 uA | 9.83 to 10.25 uA | met |
| bias_settle | at most 1 % | 0.72 % fast, 1.26 % typical, 2.43 % slow_cold, 2.95 % slow_hot | open |
| bias_power | at most 50 uW | 38 uW | met |

At typical the conversion bench's stage table gives a start of 258 ps, decisions of
217 to 219 ps at 0.1 LSB for comparator 1, ready delays of 240 ps for bit 1 (with its
settling replica) and 144 to 149 ps for the others, transition 32 at -0.09 LSB and
transitions 48, 40, 36, 34 and 33 at 15.91, 8.11, 3.94, 1.87 and 0.79 LSB. The top
plates are still 0.5 to 0.6 LSB from their settled value at ck2 near transition 32,
and their common mode falls from 0.66 V to 0.47 V through a conversion. With the step
of the timed conversions quartered (10 ps to 2.5 ps) in a scratch run of the bench's
first conversions at typical, every spare moved by 6 to 9 ps. At slow_cold the scratch
run gives a start of 0.41 ns, ready delays of 0.39 ns for bit 1 and 0.25 ns for the
others, and comparator 1 reads -0.2 LSB as a 1.

After a wake the sequencer left every trim at 31 at typical and at the fast corners.

## Sign-off

The project needs the `signoff` command, installed on the machine, which judges every
row of signoff/spenra.toml. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

| Command | What it does |
|---|---|
| `make wake` | a wake from power-down and the first eight codes at typical, with the sequencer co-simulated |
| `make check` | the Python tests, the tables and `signoff run signoff/spenra.toml`, then prints signoff/pending |
| `make conversion`, `make sine`, `make powerdown` | one bench at its corner |
| `make offset`, `make codewidth` | the mismatch run and the transition benches |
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

Minutes of one run in the whole run above, read from the start and end of each run's
folder. With at most eight single-threaded runs on eight cores, wall time and CPU time
are close.

| Bench | Deck or script | Corners | Minutes a run | Minutes in all |
|---|---|---|---|---|
| conversion | benches/conversion.py, a threshold search of 38 to 45 conversions at a 50 ps step, then 14 timed conversions at 10 ps | all | 25.5 to 27.8; 29.5 and 29.8 at the slow corners, stopped at 30 | 140 |
| wake | benches/wake.py with the sequencer in Icarus, until eight valid codes | all | 24.6 typical, 29.1 and 25.9 fast; 24.0 and 23.9 slow, ended without a valid code | 128 |
| offset | benches/offset.py with the sequencer, search then an adaptive readout | slow_hot, fast_cold, 6 samples | 19.5 to 20.0, stopped at 20 | 237 |
| codewidth | benches/codewidth.py, trim search then bisection of six transitions | all | 19.8 to 20.0, stopped at 20 | 100 |
| sine | benches/sine.sp, 40 conversions of a -0.5 dBFS 95 MHz sine | typical | 17.8 | 18 |
| bias | benches/bias.sp, six trim DACs on one bias | all | 5.0 to 5.5 | 26 |
| trim | benches/trim.sp, one comparator with its trim DAC at four codes | all | 1.7 to 2.3 | 10 |
| sampler, capture, powerdown | block benches | all, powerdown fast_hot | 1.0 to 2.6 | 14 |
| logic, flow | Icarus, and ORFS on sg13g2_stdcell | one | 0.0 and 2.9 | 3 |

The benches add up to about 675 CPU minutes, against the 360 that the whole run may
take, and most of it is spent in runs that end at their time-outs. The whole `.ci/run`
took 90 minutes of wall time on eight cores. The shell's own count, 272 CPU minutes,
leaves out the ngspice runs that signoff stopped at their time-outs, so it is not the
figure. A conversion of the whole converter costs about 30 CPU seconds at a 50 ps step,
about twice the first cut's, because the trim DACs, the kit flops of the capture block
and the wider devices add up to about 1900 transistors. The block benches of the
comparator, ready cell, DAC, start and leakage carry no row, so `signoff run` skips
them; `signoff sim` runs them.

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

A deck with a bridge makes ngspice cut trtol from 7 to 1, and the co-simulated benches
set xtrtol to 7 to keep the default. Two scratch runs of the wake bench at typical, one
at each setting, on the second cut's circuits with the present trim DAC, found the same trims (31 for all six), the same wake time (242.4 ns)
and the same first codes and errors; nbias at the end of the bias wait was 0.57 % and
0.51 % from final, and trtol 1 took 45.3 CPU minutes against 21.5. The offset and
codewidth benches have not been compared.

## Documents

- doc/design_review.rst, the review of the plan and how each finding is covered.
- doc/failures.rst, the design failures met while bringing the circuit up.
- doc/sequencer.rst, the sequencer's ports, wake sequence and flow.
- doc/trim_and_codewidth.rst, the trim and codewidth benches and the trim figures.
