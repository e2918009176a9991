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

This is the first-cut circuit. It converts at the typical corner, and every row of
the specification has its bench. The corners, the mismatch run, the model, the layout
of the slice and the planted faults are not done yet, and each of them stands in
signoff/pending with its reason.

## Results

Figures come from the schematic netlists (the slice is not drawn yet). The whole run
is `.ci/run` in a fresh clone of commit 2c718eb, whose `signoff run
signoff/spenra.toml` ran every bench at every corner; the circuits have not changed
since.

| Row | Limit | Figure | Corner | Run | Status |
|---|---|---|---|---|---|
| conversion_spare | at least 0.4 ns | 0.32 ns typical, 1.15 and 1.39 ns fast; no conversion finishes at the slow corners | all | whole run | open |
| wake_time | at most 600 ns | 237 to 272 ns | all | whole run | met |
| wake_stretch | at most 300 ns | 272 ns at the fast corners | all | whole run | met |
| function_corners | at most 1 LSB | 0 to 1 LSB at typical and fast, 4 and 6 LSB at slow_hot and slow_cold | all | whole run | open |
| function_typical | at most 1.0 LSB | 0.66 LSB | typical | whole run | met |
| power | at most 2.0 mW | 0.76 mW | typical | whole run | met |
| powerdown_current | at most 3 uA | 3.49 uA | fast_hot | whole run | open |
| residual_offset | at most 0.15 LSB | 0.16 LSB in the one fast_cold sample whose six thresholds fell inside the ramp; no slow_hot sample read | slow_hot, fast_cold | whole run | open |
| code_width_mid | 0.5 to 1.5 LSB | 1.02 LSB typical, 0.98 to 1.00 fast, not measured slow | all | whole run | open |
| code_width_low | 0.5 to 1.5 LSB | 1.84 LSB typical, 2.02 and 2.42 fast | all | whole run | open |
| code_width_high | 0.5 to 1.5 LSB | 0.41 LSB typical, 0.27 and 0.00 fast | all | whole run | open |
| model_agreement | at most 0.15 LSB | model not built | all | none | open |
| dnl, missing_codes, sndr | 0.5 LSB, 0, 33 dB | model not built | all | none | open |
| logic_bench, logic_reset | 0 | 0 and 0 | one | whole run | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.417 and 0.065 ns | slow, fast | whole run | met |
| flow_violations | 0 | 0 | one | whole run | met |

The project's own rows hold the plan's block budgets. The sampler meets its 100 ps
time constant and 48 dB SFDR at typical and the fast corners but not its time constant
at the slow corners, and its devices reach 1.44 V at fast_cold against 1.32 V. The
trim step meets 0.055 to 0.12 LSB at typical and the slow corners (0.079 LSB at
typical) and is flat or lost at the fast ones. The code widths were measured with
every trim at code 32, and the codewidth bench prints a gain of 0.99 at typical.
signoff/pending lists every open row with its figure and reason.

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

The tools are the machine's own: ngspice 45 with the kit's OSDI models, Icarus
Verilog 13 in /usr/local (ngspice's d_cosim loads its libvvp), OpenROAD-flow-scripts
in $FLOW_HOME and the kit in $PDK_ROOT/ihp-sg13g2. `.ci/run` installs pytest, numpy
and matplotlib from PyPI and calls `make check`.

## Benches

CPU time of one run, from the runs named above.

| Bench | Deck or script | Corners | CPU a run |
|---|---|---|---|
| conversion | benches/conversion.sp, 14 conversions and a dummy | all | 2.2 min at typical |
| sine | benches/sine.sp, 40 conversions of a -0.5 dBFS 95 MHz sine | typical | 5.8 min |
| wake | benches/wake.sp with the sequencer in Icarus, 400 ns | all | 20 to 27 min |
| offset | benches/offset.sp with the sequencer, search then a 21-step ramp, 454 ns | slow_hot, fast_cold, 6 samples | 20 to 25 min |
| powerdown | benches/powerdown.sp, clock running then held | fast_hot | 1.0 min |
| codewidth | benches/codewidth.py, bisection of six transitions in 8 ngspice runs | all | 5.9 min at typical |
| sampler | benches/sampler.sp, one side with its top-plate load | all | 1.2 to 1.4 min |
| trim | benches/trim.sp, one comparator with its trim DAC at four codes | all | 3.4 to 4.2 min |
| logic | benches/logic/run.py, Icarus | one | 0.5 s |
| flow | benches/flow/run.py, ORFS on sg13g2_stdcell | one | 2.4 min on 2 cores |

The wake and offset runs were timed with eight runs sharing the machine. The whole
`.ci/run` took 54 minutes of wall time and 373 CPU minutes on eight cores, far above
the 30 minutes that CI aims at, because of the 12 offset runs and 5 wake runs.

## Documents

- doc/design_review.rst, the review of the plan and how each finding is covered.
- doc/failures.rst, the design failures met while bringing the circuit up.
- doc/sequencer.rst, the sequencer's ports, wake sequence and flow.
- doc/trim_and_codewidth.rst, the trim and codewidth benches and the trim figures.
