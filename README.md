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

Every figure below is from the clean-clone `.ci/run` of commit d53cbd3 (mismatch samples with the tool's
fixed seeds), with the plate amplifiers simulated from their C-only extraction and every other block
from its schematic, unless the row says otherwise. Rows that are not met stand in `signoff/pending`
with their reasons.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| channel gain, 0 to +1.5 mV on both plates | 576 to 624 | 600.2 | 598.8 | 604.1 | 601.1 |
| full-scale gain, +1.5 to -1.5 mV | 576 to 624 | 600.8 | 599.9 | 605.8 | 601.3 |
| path gains A / B | | 300.4 / 299.8 | 300.0 / 298.9 | 302.8 / 301.3 | 300.6 / 300.4 |
| channel gain over the mismatch samples | | 599.5 to 601.0 | 597.9, 599.7 | 602.7, 604.4 | 595.0, 601.7 |
| residual offset, input-referred (uV) | below 40 | 0.05 | 0.08 | 0.06 | 0.04 |
| residual offset over 8 mismatch samples (uV) | below 40 | 0.9 to 15.4 | | | |
| ripple below loop-open level, 2 mismatch samples each (dB) | at least 26 | 43.1 to 49.2 | 42.8 to 45.9 | 47.0 to 48.4 | 45.6 to 54.1 |
| ripple below loop-open level, 8 tt mismatch samples (dB) | at least 26 | 42.6 to 49.7 | | | |
| closed-loop ripple without mismatch, worst 10 us window, A / B (uV) | | 12.0 / 12.0 | 39.4 / 45.0 | 12.5 / 12.5 | 12.4 / 12.6 |
| hold pairs' common mode, largest step per serve in 250-300 us, A / B (uV) | below 5 | 1.92 / 1.05 | 1.36 / 0.76 | 0.32 / 0.17 | 2.73 / 1.51 |
| hold pairs' common-mode return from 100 mV, time constant (us) | below 50 | 35.0 | 36.7 | 36.8 | 34.0 |
| largest OTA input kick across a spin edge (mV) | below 20 | 0.74 | 0.23 | 1.70 | 0.13 |
| largest sense-node excursion at a spin edge (mV) | | 27.9 | 27.0 | 22.8 | 35.4 |
| gain mismatch without mismatch (%) | | 0.20 | 0.36 | 0.50 | 0.07 |
| gain mismatch over 8 tt samples, and over the 2 samples of each other corner (%) | below 0.6 at tt | 0.003 to 0.54 | 0.38, 0.36 | 0.46, 0.24 | 0.19, 0.13 |
| plate bias current (mA) | 0.485 to 0.515 | 0.499 | 0.498 | 0.494 | 0.498 |
| plate bias current over 8 tt mismatch samples (mA) | 0.485 to 0.515 | 0.493 to 0.505 | | | |
| supply current including both plates (mA) | below 3.6 | 2.19 | | | |
| self-test, healthy channel passes / stimulus held off fails | pass / fail | pass / fail | pass / fail | pass / fail | pass / fail |
| plate stimulus, error against 0.49, 0.67 and 0.26 mV (%) | below 10 | 2.3 | 2.1 | 1.0 | 3.2 |
| transfer pulses per spin period, shortest (us) | 1, at least 1 | 1, 1.18 | 1, 1.16 | 1, 1.16 | 1, 1.20 |
| settling after enable / after a supply ramp (us) | below 25 | 2.5 / 12.5 | 2.5 / 15 | 2.5 / 17.5 | 2.5 / 12.5 |
| phase margin, plate amplifier differential / common mode (deg) | at least 45 | 95.0 / 56.0 | 95.7 / 58.5 | 97.3 / 62.5 | 94.7 / 54.6 |
| phase margin, summer differential / common mode (deg) | at least 45 | 79.1 / 70.8 | 81.2 / 73.8 | 82.2 / 74.4 | 76.4 / 67.1 |
| phase margin, ripple-loop integrator, worst of its loops (deg) | at least 45 | 73.7 | 75.1 | 67.1 | 72.1 |
| input-referred noise at 200 kHz, an estimate from .noise including the summer resistors (nV/rtHz) | below 20, stretch | 5.95 | 7.16 | 4.84 | 4.85 |

The gain mismatch row is judged over the eight tt samples, and the samples of the other corners run
for the ripple rows. Without mismatch the path gains differ by 0.50% at ss_cold, which no row of the
specification judges but which is recorded here. At ss_hot the closed-loop ripple without mismatch
is 39 to 45 uV, above the 20 uV floor of the plan's ripple budget though 35.5 dB below its loop-open
level; the floor is listed in `signoff/pending` (ripple_floor). At ff_cold the noise bench's operating
point still comes from ngspice's transient fallback, as the sign-off tool notes, so that figure is not
from the channel's operating point.

The drawn plate amplifier passes its own configuration, signoff/plate_amp.toml: DRC in the kit's
KLayout deck and Magic's full rules, an LVS match, and its extracted closed-loop chopped gain within
0.15% of the schematic's at tt, ss_hot and ff_cold (`signoff run signoff/plate_amp.toml` in the same
clean-clone run). The extraction has 62 MOSFETs against the schematic's 53, and 722 MIM units, of which
146 are shorted dummies. The channel simulates a copy with the units of each array merged into one
instance (layout/merge_units.py), which gives the same figures to five digits. The layout and how it
was drawn are in doc/notes/layout.md.

![plate amplifier layout](doc/plots/plate_amp_layout.png)

This round made the ripple loop's hold capacitors' common mode settle, quieted the spin edge and
tightened the plate bias. Each integrator input has a 14 pF capacitor that is refreshed from the
autozeroed output and joins the input in every transfer, so the common mode of the hold pairs
returns with 34 to 37 us instead of 2.1 to 2.8 ms, and the integrator amplifier was made faster so
that its transfer settles with that capacitor in (doc/notes/hold_common_mode.md). Each sense drive
waits for a delayed copy of the outgoing bias drive, so the kick at the amplifier inputs fell from up
to 190 mV to below 2 mV (doc/notes/spin_edge.md). The plate bias mirror has a ten-unit reference, and
the bias-in switches are transmission gates (doc/notes/plate_bias.md). The 1 ms records (`make drift`)
stay below 0.34 uV in every window at tt, ss_cold and ff at 1.98 V and 80 C, with no event
(doc/notes/ripple_loop.md; tt and ss_cold were recorded before the integrator's output capacitors
went from 2.9 to 4.5 pF). The real-number model, the sequencer's own bench and its OpenROAD flow,
and three of the four planted faults are not built yet.

### Run time

The clean-clone `.ci/run` of commit d53cbd3 took 1204 s (20 minutes) of wall time on 8 cores and
8097 s of user and 37 s of system time, about 136 CPU-minutes, within the 200 CPU-minutes and 30
minutes on 8 cores that the plan allows. It ended in SIGNOFF OPEN for norspin, with every built row
met and only the rows of the model, the sequencer's bench and its flow open, and in SIGNOFF PASS for
the plate amplifier. The table gives the wall time of each run in that CI run, from its run folders,
with up to eight runs sharing the 8 cores, where a run's CPU time is close to its wall time.

| Bench | Runs | tt | ss_hot | ss_cold | ff_cold | All runs |
|---|---|---|---|---|---|---|
| channel (360 us) | 18 | 344 s | 351 s | 353 s | 437 s | 6079 s |
| selftest (566 us) | 4 | 394 s | 402 s | 401 s | 508 s | 1705 s |
| startup (155 us) | 4 | 118 s | 109 s | 114 s | 139 s | 481 s |
| hold_cm (150 us) | 4 | 31 s | 27 s | 28 s | 32 s | 118 s |
| spin_edge (30 us) | 4 | 23 s | 25 s | 22 s | 30 s | 99 s |
| phase_driver, stimulus, stability, noise | 16 | | | | | 357 s |

The two benches added in this round cost 217 s of the run. A second clean-clone run, of commit
d74836b, which changes documents only, gave the same figures and took 1533 s of wall time and 11,150 s
of user plus 49 s of system time, about 187 CPU-minutes, with the channel runs at 301 to 532 s and the
self-tests at 589 to 752 s on the same machine. The run time of identical runs therefore varied by a
third between the two, and the budget of 200 CPU-minutes is met with little margin in the slower one.
Run alone on the idle machine, one ff_cold channel run took 291 CPU-s (planned 360) and one ff_cold
self-test 715 CPU-s (planned 600), so the per-run budgets stand in `signoff/pending`. The whole run took about a third of the
CPU time of the clean-clone run of commit de02efd (352 CPU-minutes); the channel runs there took 690
to 930 s each against 303 to 437 s here. The delayed sense drives remove the kick at every spin edge,
at which the simulator had cut its steps, but how much of the saving each change brought was not
measured run by run.

![channel output at tt](doc/plots/channel_output.png)

![plate amplifier A output with the loop open and closed](doc/plots/ripple_a.png)

Both plots are drawn by `doc/plots/channel_plots.py` from the tt channel run, mismatch sample 1, of the clean-clone run of commit de02efd, before this round's changes.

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
