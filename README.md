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

Every figure below is from the clean-clone `.ci/run` of commit 7c4a00a (mismatch samples with the tool's
fixed seeds), with the plate amplifiers simulated from their C-only extraction and every other block
from its schematic, unless the row says otherwise. Rows that are not met stand in `signoff/pending`
with their reasons.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| channel gain, 0 to +1.5 mV on both plates | 576 to 624 | 599.8 | 598.6 | 603.7 | 595.2 |
| full-scale gain, +1.5 to -1.5 mV | 576 to 624 | 599.2 | 597.4 | 602.7 | 594.9 |
| path gains A / B | | 299.7 / 300.0 | 298.9 / 299.6 | 301.5 / 302.1 | 297.5 / 297.6 |
| channel gain over the mismatch samples | | 597.6 to 600.0 | 595.5 to 598.1 | 599.0 to 603.7 | 593.2 to 595.1 |
| residual offset, input-referred (uV) | below 40 | 0.03 | 0.10 | 0.002 | 0.03 |
| residual offset over 8 mismatch samples (uV) | below 40 | 1.3 to 5.7 | | | |
| ripple below loop-open level, 2 mismatch samples each (dB) | at least 26 | 42.0 to 62.9 | 41.9 to 59.0 | 45.5 to 61.3 | 33.3 to 68.3 |
| closed-loop ripple without mismatch, worst 10 us window, A / B (uV) | | 1.7 / 1.7 | 16.3 / 15.1 | 9.4 / 9.5 | 49.5 / 55.6 |
| gain mismatch without mismatch (%) | below 0.6 | 0.11 | 0.22 | 0.19 | 0.03 |
| gain mismatch over 8 tt samples, and over the 2 samples of each other corner (%) | below 0.6 at tt | 0.06 to 0.42 | 0.18, 0.57 | 0.93, 0.51 | 0.10, 0.30 |
| plate bias current (mA) | 0.485 to 0.515 | 0.499 | 0.499 | 0.494 | 0.499 |
| supply current including both plates (mA) | below 3.6 | 2.09 | | | |
| self-test, healthy channel passes / stimulus held off fails | pass / fail | pass / fail | pass / fail | pass / fail | pass / fail |
| plate stimulus, error against 0.49, 0.67 and 0.26 mV (%) | below 10 | 2.3 | 2.1 | 1.0 | 3.2 |
| transfer pulses per spin period, shortest (us) | 1, at least 1 | 1, 1.20 | 1, 1.18 | 1, 1.18 | 1, 1.21 |
| settling after enable / after a supply ramp (us) | below 25 | 2.5 / 12.5 | 2.5 / 15 | 2.5 / 17.5 | 2.5 / 12.5 |
| phase margin, plate amplifier differential / common mode (deg) | at least 45 | 95.0 / 56.0 | 95.7 / 58.5 | 97.3 / 62.5 | 94.7 / 54.6 |
| phase margin, summer differential / common mode (deg) | at least 45 | 79.1 / 70.8 | 81.2 / 73.8 | 82.2 / 74.4 | 76.4 / 67.1 |
| phase margin, ripple-loop integrator, worst of six loops (deg) | at least 45 | 74.6 | 75.9 | 66.8 | 73.0 |
| input-referred noise at 200 kHz, an estimate from .noise including the summer resistors (nV/rtHz) | below 20, stretch | 6.1 | 7.2 | 4.9 | 4.6 |

At tt and ff_cold the noise bench's operating point converged only through ngspice's transient
fallback, and it leaves the plate amplifiers' floating input nodes at about 0.71 V instead of the
VDD/2 that INIT sets (a printout of the tt operating point in a scratch copy of the deck). The estimate
agrees with the 6.0 nV/rtHz of the earlier run at tt, but that operating point is not the one the
channel runs at.

The gain mismatch row is judged over the eight tt samples, and the samples of the other corners run
for the ripple rows. At ss_cold one of those samples reads 0.93%, which no row of the specification
judges but which is recorded here.

The drawn plate amplifier passes its own configuration, signoff/plate_amp.toml: DRC in the kit's
KLayout deck and Magic's full rules, an LVS match, and its extracted closed-loop chopped gain within
0.15% of the schematic's at tt, ss_hot and ff_cold (`signoff run signoff/plate_amp.toml`, commit 909a4ae). The extraction has 62 MOSFETs against the schematic's 53, and 722 MIM
units, of which 146 are shorted dummies. The channel simulates a copy with the units of each array
merged into one instance (layout/merge_units.py), which gives the same figures to five digits. The
layout and how it was drawn are in doc/notes/layout.md.

![plate amplifier layout](doc/plots/plate_amp_layout.png)

Two changes of this run made the gain rows hold over mismatch. The plate amplifier's common-mode sense
devices used to feed both folding nodes directly, so their mismatch set the amplifier's differential
output conductance and its open-loop gain spread from 870 to 27,000 over mismatch samples. Only the
reference current of that loop now reaches the folding nodes, through one mirror, and source
resistors keep the sensed level linear, which also mends the start-up rows
(doc/notes/plate_amp.md, doc/notes/gain_mismatch.md). The ripple loop's hold capacitors are 17 pF,
so that each serve removes 72% to 80% of the ripple instead of overshooting to 113%
(doc/notes/ripple_loop.md). The real-number model, the sequencer's own bench and its OpenROAD flow, and
three of the four planted faults are not built yet.

### Run time

The clean-clone `.ci/run` of commit 7c4a00a took 4914 s (82 minutes) of wall time on 8 cores and
24,272 s of user and 89 s of system time, about 406 CPU-minutes, against the 200 CPU-minutes and
30 minutes on 8 cores that the plan allows. On a 2-core machine it would not fit CI's 120 minutes. It
ended in SIGNOFF OPEN for norspin, with every built row met and only the rows of the model, the
sequencer's bench and its flow open, and in SIGNOFF PASS for the plate amplifier. The table gives the
wall time of each run in that CI run, from its log files, with up to eight runs sharing the 8 cores.
A run's CPU time on a loaded machine is close to its wall time, and about half of it on an idle one
(doc/notes/run_time.md). At -40 C the phase driver's logic makes Newton fail three or four times at
most edges, which triples the cost of the ff_cold runs, and no simulator setting removes it.

| Bench | Runs | tt | ss_hot | ss_cold | ff_cold | All runs |
|---|---|---|---|---|---|---|
| channel (360 us) | 18 | 737 s | 763 s | 935 s | 1990 s | 16,297 s |
| selftest (566 us) | 4 | 938 s | 976 s | 1172 s | 3333 s | 6419 s |
| startup (155 us) | 4 | 270 s | 288 s | 332 s | 853 s | 1743 s |
| phase_driver, stimulus, stability, noise | 16 | | | | | 847 s |

![channel output at tt](doc/plots/channel_output.png)

![plate amplifier A output with the loop open and closed](doc/plots/ripple_a.png)

Both plots are drawn by `doc/plots/channel_plots.py` from the tt channel run, mismatch sample 1, of the clean-clone run of commit 7c4a00a.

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
