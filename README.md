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

RESULTS_TABLE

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
