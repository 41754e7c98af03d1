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

Every figure below is from the schematic, in the whole-run sign-off of commit 73cd411 on a clean clone
(`.ci/run`, mismatch samples with the tool's fixed seeds), unless the row says otherwise. Rows marked
open stand in `signoff/pending` with their reasons.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| channel gain, 0 to +1.5 mV on both plates | 576 to 624 | 608.7 | 607.9 | 612.7 | 609.7 |
| full-scale gain, +1.5 to -1.5 mV | 576 to 624 | 609.4 | 608.0 | 612.4 | 610.1 |
| residual offset, input-referred (uV) | below 40 | 3.4 | 0.04 | 1.6 | 3.0 |
| residual offset over 8 mismatch samples (uV) | below 40 | 0.4 to 10.5 | | | |
| ripple below loop-open level, 2 mismatch samples each (dB) | at least 26 | 35.5 to 60.9 | 40.9 to 48.8 | 34.6 to 55.6 | 37.2 to 64.6 |
| gain mismatch over 8 mismatch samples (%), open | below 0.6 | 0.27 to 9.7 | | | |
| supply current including both plates (mA) | below 3.6 | 2.02 | | | |
| self-test, healthy channel passes | pass | pass | pass | pass | pass |
| self-test, stimulus held off fails | fail | fail | fail | fail | fail |
| stimulus delivered, input-referred (uV) | | 598 | 843 | 345 | 316 |
| settling after enable / after a supply ramp (us) | below 25 | 2.5 / 12.5 | 2.5 / 15 | 5 / 17.5 | 2.5 / 12.5 |
| phase margin, plate amplifier differential / common mode (deg) | at least 45 | 94.4 / 51.5 | 95.6 / 52.6 | 97.6 / 59.8 | 93.9 / 52.8 |
| phase margin, summer differential / common mode (deg) | at least 45 | 79.3 / 70.8 | 81.4 / 73.8 | 82.3 / 74.3 | 76.7 / 67.1 |
| phase margin, ripple-loop integrator (deg) | at least 45 | 64.1 | 65.8 | 56.4 | 61.9 |
| input-referred noise at 200 kHz, an estimate from .noise (nV/rtHz) | below 20, stretch | 5.8 | 7.0 | 4.7 | 4.5 |

The real-number model, the sequencer's own bench and its OpenROAD flow, the layout and the planted
faults are not built yet, so their rows are open. One channel run (360 us) took 538 CPU-seconds at tt
with 424 MOSFETs, against a budget of 6 CPU-minutes (`signoff sim` of the channel bench alone at tt,
commit 86891f7, on a machine busy with other runs). The plate amplifier's trim loop has since added 10
MOSFETs. A 50 us slice had taken 63 CPU-seconds before the benches were fixed. The whole `.ci/run` of commit 73cd411 took 63 minutes (3765 s) on 8 cores, against the 30 minutes that the plan aims at.

![channel output at tt](doc/plots/channel_output.png)

![plate amplifier A output with the loop open and closed](doc/plots/ripple_a.png)

Both plots are drawn by `doc/plots/channel_plots.py` from the tt channel run of the same sign-off.

## Use

The machine needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Python 3 and the SKY130 PDK under `$PDK_ROOT`. The sign-off tool `signoff` is also needed: it runs every bench at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make channel` | installs the Python packages, builds the sequencer and runs the channel bench at typical |
| `make check` | installs the Python packages, runs the project's own tests and `signoff run signoff/norspin.toml` |

`make bench BENCH=selftest CORNER=ss_cold` runs any other bench at one corner. `.ci/run` calls `make check` and prints the open items.

## Files

| Folder | Contents |
|---|---|
| ip/ | one subcircuit per block, and norspin.sp, which connects them |
| rtl/ | the sequencer |
| bench/ | the sign-off benches, the plate model, the phase generator and the measurement scripts in post/ |
| bench/blocks/ | block benches used while designing |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | tests of the plate model and of the measurement scripts |
| doc/ | the design review, the datasheet and the design notes |
