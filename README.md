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

Every figure below is from the clean-clone `.ci/run` of commit de02efd (mismatch samples with the tool's
fixed seeds), with the plate amplifiers simulated from their C-only extraction and every other block
from its schematic, unless the row says otherwise. Later commits change comments, documents and the
noise bench only. Rows that are not met stand in `signoff/pending` with their reasons.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| channel gain, 0 to +1.5 mV on both plates | 576 to 624 | 599.7 | 598.7 | 603.7 | 600.6 |
| full-scale gain, +1.5 to -1.5 mV | 576 to 624 | 599.1 | 597.5 | 602.7 | 600.4 |
| path gains A / B | | 299.7 / 300.0 | 299.0 / 299.6 | 301.6 / 302.2 | 300.3 / 300.4 |
| channel gain over the mismatch samples | | 597.6 to 600.3 | 595.7, 598.4 | 599.1, 603.8 | 598.9, 600.8 |
| residual offset, input-referred (uV) | below 40 | 0.05 | 0.14 | 0.01 | 0.002 |
| residual offset over 8 mismatch samples (uV) | below 40 | 1.4 to 5.9 | | | |
| ripple below loop-open level, 2 mismatch samples each (dB) | at least 26 | 45.7 to 63.9 | 37.3 to 53.9 | 45.7 to 62.7 | 39.6 to 59.4 |
| closed-loop ripple without mismatch, worst 10 us window, A / B (uV) | | 2.4 / 4.4 | 15.0 / 20.0 | 8.9 / 8.9 | 8.1 / 17.2 |
| gain mismatch without mismatch (%) | below 0.6 | 0.10 | 0.21 | 0.19 | 0.02 |
| gain mismatch over 8 tt samples, and over the 2 samples of each other corner (%) | below 0.6 at tt | 0.06 to 0.43 | 0.12, 0.53 | 0.93, 0.51 | 0.06, 0.30 |
| plate bias current (mA) | 0.485 to 0.515 | 0.499 | 0.498 | 0.494 | 0.499 |
| supply current including both plates (mA) | below 3.6 | 2.09 | | | |
| self-test, healthy channel passes / stimulus held off fails | pass / fail | pass / fail | pass / fail | pass / fail | pass / fail |
| plate stimulus, error against 0.49, 0.67 and 0.26 mV (%) | below 10 | 2.3 | 2.1 | 1.0 | 3.2 |
| transfer pulses per spin period, shortest (us) | 1, at least 1 | 1, 1.20 | 1, 1.18 | 1, 1.18 | 1, 1.21 |
| settling after enable / after a supply ramp (us) | below 25 | 2.5 / 12.5 | 2.5 / 15 | 2.5 / 17.5 | 2.5 / 12.5 |
| phase margin, plate amplifier differential / common mode (deg) | at least 45 | 95.0 / 56.0 | 95.7 / 58.5 | 97.3 / 62.5 | 94.8 / 54.6 |
| phase margin, summer differential / common mode (deg) | at least 45 | 79.1 / 70.8 | 81.2 / 73.8 | 82.2 / 74.4 | 76.4 / 67.1 |
| phase margin, ripple-loop integrator, worst of six loops (deg) | at least 45 | 72.4 | 73.7 | 65.9 | 70.6 |
| input-referred noise at 200 kHz, an estimate from .noise including the summer resistors (nV/rtHz), from the mended noise bench, see below | below 20, stretch | 5.95 | 7.16 | 4.84 | 4.86 |

In the clean-clone run the noise bench's operating point at tt failed: gmin and source stepping
failed, and ngspice's transient fallback left the baseband gain at 1e-10, so the stretch row printed
1.6e13 nV/rtHz there. The plate amplifiers' inputs are coupled by capacitors only, so the DC solution
alone cannot place them. The noise bench now gives each input 1 GOhm to VCM, noiseless, where INIT
holds it before every run, and the figures above are from that bench (`signoff sim signoff/norspin.toml
noise --corner CORNER --samples 0`, runs /work/runs/m9_noise_CORNER). At tt, ss_hot and ss_cold gmin
stepping then finds the inputs at VCM. At ff_cold the transient fallback is still needed, and it leaves
the inputs at 0.66 V against VCM at 0.99 V (a printout of that operating point in a scratch copy of the
deck), so the ff_cold figure is not from the channel's operating point.

The gain mismatch row is judged over the eight tt samples, and the samples of the other corners run
for the ripple rows. At ss_cold one of those samples reads 0.93%, which no row of the specification
judges but which is recorded here.

The drawn plate amplifier passes its own configuration, signoff/plate_amp.toml: DRC in the kit's
KLayout deck and Magic's full rules, an LVS match, and its extracted closed-loop chopped gain within
0.15% of the schematic's at tt, ss_hot and ff_cold (`signoff run signoff/plate_amp.toml` in the clean-clone run of commit de02efd). The extraction has 62 MOSFETs against the schematic's 53, and 722 MIM
units, of which 146 are shorted dummies. The channel simulates a copy with the units of each array
merged into one instance (layout/merge_units.py), which gives the same figures to five digits. The
layout and how it was drawn are in doc/notes/layout.md.

![plate amplifier layout](doc/plots/plate_amp_layout.png)

The changes of this run cut the cost of the cold corners and mended a margin at a crossed corner.
Every standard nfet that was 0.15 um long is now 0.18 um long, with its width raised by 1.2: the kit's
0.15 um nfet model made Newton fail three or four times at most logic edges at -40 C on the fast
corner, which made each ff_cold run cost three times a tt run; it now costs 1.1 to 1.2 times
(doc/notes/run_time.md). The ff_cold gain moved from 595.2 to 600.6 and its worst closed-loop ripple
window from 55.6 to 17.2 uV; the old figures came from runs whose steps had been cut below a
picosecond at most edges. The ripple loop's integrator output capacitors are 1.7 pF instead of 2 pF, so that its transfer
loop keeps 46 degrees at the crossed sf_cold corner (doc/notes/crossed_corners.md). A bias drive stretch
timed by a copy of a bias current met the planned 30 to 40 ns but left ripple at ff_cold through the
shared bias rails, and was reverted (doc/notes/channel.md). Of the mismatch samples, tt sample 8 reads
25.2 dB of ripple at amplifier B, below the 26 dB of the ripple rows, which judge two samples at each
corner and not that one; it is recorded here. The real-number model, the sequencer's own bench and its
OpenROAD flow, and three of the four planted faults are not built yet.

### Run time

The clean-clone `.ci/run` of commit de02efd took 2912 s (49 minutes) of wall time on 8 cores and
21,025 s of user and 82 s of system time, about 352 CPU-minutes, against the 200 CPU-minutes and
30 minutes on 8 cores that the plan allows (the run of commit 7c4a00a took 82 minutes and about 406
CPU-minutes). On a 2-core machine it would not fit CI's 120 minutes. It ended in SIGNOFF OPEN for
norspin, with every built row met and only the rows of the model, the sequencer's bench and its flow
open, and in SIGNOFF PASS for the plate amplifier. The table gives the wall time of each run in that CI
run, from its log files, with up to eight runs sharing the 8 cores, where a run's CPU time is close to
its wall time. The tt channel deck of commit d3d8e7c took 475 CPU-s alone on this machine
(doc/notes/run_time.md), so eight runs at once cost each about 1.5 times as much.

| Bench | Runs | tt | ss_hot | ss_cold | ff_cold | All runs |
|---|---|---|---|---|---|---|
| channel (360 us) | 18 | 747 s | 704 s | 801 s | 917 s | 13,812 s |
| selftest (566 us) | 4 | 1209 s | 1136 s | 1282 s | 1377 s | 5004 s |
| startup (155 us) | 4 | 360 s | 349 s | 357 s | 394 s | 1460 s |
| phase_driver, stimulus, stability, noise | 16 | | | | | 793 s |

![channel output at tt](doc/plots/channel_output.png)

![plate amplifier A output with the loop open and closed](doc/plots/ripple_a.png)

Both plots are drawn by `doc/plots/channel_plots.py` from the tt channel run, mismatch sample 1, of the clean-clone run of commit de02efd.

## Use

The machine needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Python 3 and the SKY130 PDK under `$PDK_ROOT`. The sign-off tool `signoff` is also needed: it runs every bench at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make channel` | installs the Python packages, builds the sequencer and runs the channel bench at typical |
| `make check` | installs the Python packages, runs the project's own tests and `signoff run` on every configuration in signoff/ |
| `make layout` | draws the plate amplifier into build/layout/plate_amp.gds |
| `make drift` | the channel at zero field for 1 ms at tt, ss_cold and ff at 1.98 V and 80 C, with the hold pairs' common mode, outside CI |
| `make ff-hot` | the channel at ff, 1.98 V and 80 C, nominal and two mismatch samples, outside CI |
| `make plate-hot` | the channel at ss_hot with plates of 1.3 kOhm arms, outside CI |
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
