# norspin

norspin is a spinning-current Hall-plate readout channel for SKY130 that reports an accelerator's core-rail current to its power manager. Two Hall plates are each biased at 0.5 mA through a four-phase spinning matrix, which also chops the input of a capacitively coupled gain-50 amplifier. An output chopper in each amplifier demodulates the Hall signal, and a two-stage summing amplifier adds both paths at a gain of 6 each, 600 in all. A multiplexed ripple-reduction loop removes the amplifiers' offset ripple. Its one switched-capacitor demodulator and integrator serves amplifier A in one spin period and amplifier B in the next, and each amplifier's correction is held on its own capacitors. A StrongARM comparator and a SystemVerilog sequencer perform the self-test.

```
            IREF  EN                                       CLK, S1-S4, C1-C2, SELA-SELB
              |    |                                                   |
            +------+---+                                         +-----+-------+
            |   bias   |--- 0.5 mA, stimulus, VCM, bias currents | phase_driver|--- switch drives
            +----------+                                         +-------------+
 plate A  +-------------+  SENP/N  +------------+  AP/AN   +--------+
 PA1-4 ---| spin_matrix |--------->| plate_amp  |--------->|        |  OUTP/OUTN
          +-------------+          +------------+   |      | summer |------------+---> out
 plate B  +-------------+  SENP/N  +------------+  BP/BN   |        |            |
 PB1-4 ---| spin_matrix |--------->| plate_amp  |--------->|        |     +------+-----+
          +-------------+          +-----^------+   |      +--------+     | comparator |-- CMP
                                         |          |                     +------^-----+
                        hold voltages    |    +-----+-------+                    |
                                         +----| ripple_loop |              THP/THN, POL, STROBE
                                              +-------------+
 sequencer (rtl/norspin_seq.sv): CLK EN READY SELA TEST CMP -> INIT HOLD STIM POL STROBE PASS
```

## Results

Every figure below is from the clean-clone `.ci/run` of commit 6c3e386 (mismatch samples with the tool's
fixed seeds), with the plate amplifiers simulated from their C-only extraction and every other block
from its schematic, unless the row says otherwise. Rows that are not met stand in `signoff/pending`
with their reasons.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| channel gain, 0 to +1.5 mV on both plates | 576 to 624 | 599.7 | 598.1 | 603.9 | 600.9 |
| full-scale gain, +1.5 to -1.5 mV | 576 to 624 | 599.1 | 596.8 | 602.9 | 600.6 |
| path gains A / B | | 299.7 / 300.0 | 298.7 / 299.4 | 301.7 / 302.2 | 300.4 / 300.5 |
| residual offset, input-referred (uV) | below 40 | 0.02 | 0.13 | 0.04 | 0.08 |
| residual offset over 8 mismatch samples (uV) | below 40 | 0.5 to 18.0 | | | |
| ripple below loop-open level, 2 mismatch samples each (dB) | at least 26 | 51.6 to 57.8 | 52.9 to 55.8 | 55.5 to 58.3 | 48.8 to 56.6 |
| closed-loop ripple without mismatch, worst 10 us window, A / B (uV) | | 3.6 / 3.6 | 7.7 / 7.6 | 5.5 / 5.5 | 6.9 / 6.0 |
| gain mismatch without mismatch / over 8 mismatch samples (%), open | below 0.6 | 0.11 / 0.24 to 7.1 | 0.22 | 0.18 | 0.05 |
| plate bias current (mA) | 0.485 to 0.515 | 0.499 | 0.498 | 0.494 | 0.499 |
| supply current including both plates (mA) | below 3.6 | 2.09 | | | |
| self-test, healthy channel passes / stimulus held off fails | pass / fail | pass / fail | pass / fail | pass / fail | pass / fail |
| plate stimulus, error against 0.49, 0.67 and 0.26 mV (%) | below 10 | 2.3 | 2.1 | 1.0 | 3.2 |
| transfer pulses per spin period, shortest (us) | 1, at least 1 | 1, 1.20 | 1, 1.18 | 1, 1.18 | 1, 1.21 |
| settling after enable / after a supply ramp (us), open | below 25 | 40 / 50 | 40 / 50 | 40 / 50 | 40 / 50 |
| phase margin, plate amplifier differential / common mode (deg) | at least 45 | 94.9 / 51.5 | 95.9 / 52.6 | 98.2 / 59.6 | 94.7 / 52.7 |
| phase margin, summer differential / common mode (deg) | at least 45 | 79.1 / 70.8 | 81.2 / 73.8 | 82.2 / 74.4 | 76.4 / 67.1 |
| phase margin, ripple-loop integrator, worst of six loops (deg) | at least 45 | 74.6 | 75.9 | 68.0 | 73.0 |
| input-referred noise at 200 kHz, an estimate from .noise including the summer resistors (nV/rtHz) | below 20, stretch | 6.0 | 7.2 | 4.9 | 4.6 |

The drawn plate amplifier passes its own configuration, signoff/plate_amp.toml: DRC in the kit's
KLayout deck and Magic's full rules, an LVS match, and its extracted closed-loop chopped gain within
0.22% of the schematic's at tt, ss_hot and ff_cold. The extraction has 58 MOSFETs against the
schematic's 49, and 722 MIM units, of which 146 are shorted dummies. The channel simulates a copy with
the units of each array merged into one instance (layout/merge_units.py), which gives the same figures
to five digits and cut a tt channel run from 797 to 672 CPU-seconds. The layout and how it was drawn are in
doc/notes/layout.md.

![plate amplifier layout](doc/plots/plate_amp_layout.png)

Over the mismatch samples the two paths do not agree: gain mismatch reaches 7.1%, and the channel gain
of single samples reads up to 645. The plate amplifier's own closed-loop gain already spreads over
mismatch samples with no loop acting, and the cause is open (doc/notes/gain_mismatch.md). The start-up
rows, met before the start-up bench released INIT with full-scale field, are missed with it
(doc/notes/channel.md). The real-number model, the sequencer's own bench and its OpenROAD flow, and three
of the four planted faults are not built yet.

### Run time

The clean-clone `.ci/run` of commit 6c3e386 took 4621 s (77 minutes) of wall time on 8 cores and
24,554 s of user and 88 s of system time, about 411 CPU-minutes, against the 200 CPU-minutes and
30 minutes on 8 cores that the plan allows. On a 2-core machine it would not fit CI's 120 minutes. That
run ended in SIGNOFF FAIL on the two start-up rows, which then went into `signoff/pending`, and it
stopped before the plate amplifier's own configuration. That configuration ends in SIGNOFF PASS on its
own in 67 CPU-seconds (`signoff run signoff/plate_amp.toml` at commit 74f61c0, whose circuits and
layout script are those of 6c3e386). The
table gives the wall time of each run in that CI run, with about eight runs sharing the 8 cores, so it is
close to each run's CPU time. Cold corners need about twice the Newton iterations per time point.

| Bench | Runs | tt | ss_hot | ss_cold | ff_cold | All runs |
|---|---|---|---|---|---|---|
| channel (360 us) | 18 | 678 s | 697 s | 820 s | 2178 s | 16,576 s |
| selftest (566 us) | 4 | 1000 s | 1081 s | 1288 s | 2998 s | 6367 s |
| startup (155 us) | 4 | 327 s | 322 s | 351 s | 766 s | 1766 s |
| phase_driver, stimulus, stability, noise | 16 | | | | | 731 s |

![channel output at tt](doc/plots/channel_output.png)

![plate amplifier A output with the loop open and closed](doc/plots/ripple_a.png)

Both plots are drawn by `doc/plots/channel_plots.py` from the tt channel run, mismatch sample 1, of the same clean-clone run.

## Use

The machine needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Python 3 and the SKY130 PDK under `$PDK_ROOT`. The sign-off tool `signoff` is also needed: it runs every bench at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make channel` | installs the Python packages, builds the sequencer and runs the channel bench at typical |
| `make check` | installs the Python packages, runs the project's own tests and `signoff run` on every configuration in signoff/ |
| `make layout` | draws the plate amplifier into build/layout/plate_amp.gds |
| `make drift` | the channel at zero field for 1 ms at tt, ss_cold and ff at 1.98 V and 80 C, outside CI |
| `make crossed` | the short benches at the crossed corners of bench/crossed.toml, outside CI |
| `make hall-limits` | the self-test at ss_cold with +0.09 mV and -0.09 mV on both plates, outside CI |

`make bench BENCH=selftest CORNER=ss_cold` runs any other bench at one corner. `.ci/run` calls `make check` and prints the open items.

## Files

| Folder | Contents |
|---|---|
| ip/ | one subcircuit per block, and norspin.sp, which connects them |
| layout/ | the plate amplifier's klayout.db script, its plot and the extraction merge |
| rtl/ | the sequencer |
| bench/ | the sign-off benches, the plate model, the phase generator and the measurement scripts in post/ |
| bench/blocks/ | block benches used while designing |
| signoff/ | the sign-off configurations (norspin.toml, plate_amp.toml), the locked limits and the open items |
| tests/ | tests of the plate model and of the measurement scripts; faults/ holds the planted layout fault |
| doc/ | the design review, the datasheet and the design notes |
