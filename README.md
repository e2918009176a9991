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

RESULTS_TABLE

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

BENCH_TABLE

## Documents

- doc/design_review.rst, the review of the plan and how each finding is covered.
- doc/failures.rst, the design failures met while bringing the circuit up.
- doc/sequencer.rst, the sequencer's ports, wake sequence and flow.
