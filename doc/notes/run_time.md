# Run time of the whole-channel benches

## Where the time goes

A whole-channel transient is about 460 SKY130 devices stepped through the nine bench phases, which switch 6.5 times in every 2.5 us clock. Each edge starts a burst of short steps. After a ramp's end breakpoint ngspice restarts at a tenth of the last step and then at most doubles the step, so it takes about a dozen points to climb back to the 100 ns limit. Between 20 and 50 us of the tt channel, 142 time points fall in each clock, 59% of them within 5 ns after a phase edge and 78% within 50 ns. Only about 20 points per clock are 100 ns steps between edges.

A 50 us slice of the channel deck at tt (`x/b50`, run folders here are under /work/runs/cpu) spent 52 CPU-s in total. Parsing the netlist and expanding the subcircuits took 9 s and the transient 43.5 s, of which device evaluation took 29.7 s, LU factorization 7.6 s and the solves 2.5 s. It had 2841 accepted and 620 rejected time points and 14,991 Newton iterations, 4.3 for each point tried. Device evaluation is therefore the cost, and it follows devices times iterations.

The same slice at ff_cold (`x/f50`) took 231 CPU-s, four times as much, with 4235 accepted and 1010 rejected points and 58,563 iterations, 11 for each point tried. Counting iterations point by point from 45 to 49.4 us (`x/f_iter45`) shows where they go. At each clock edge and at most phase edges, three or four Newton attempts fail after about 100 iterations each before a step of less than a picosecond converges. These failed attempts hold 72% of all iterations at ff_cold. At tt the same window has no attempt longer than 62 iterations. ngspice's Newton loop gives up a time point only after 100 iterations, whatever itl4 says, and itl4 of 5, 10 and 40 and itl1 of 30 gave identical counts to the iteration on a 20 us ff_cold slice.

The failures come from the phase driver's logic at -40 C. The phase driver bench deck alone, 6 us at ff, took 5377 iterations at -40 C and 1778 at 27 C. Its clock input chain of two inverters alone, driven like the bench through 1 kOhm with 2 ns edges, took 1774 iterations at ff and -40 C and 898 at 27 C. The first inverter drives only the second one's gates, so its output node carries a few femtofarads. A capacitor of 20 fF on that node brought the count down to 819, 10 fF to 1378, and 5 fF changed nothing. The sizes of either inverter did not matter. As a measurement only, 20 fF on every node of the phase driver took a 3 us ff_cold slice of the channel from 4657 to 2828 iterations, against 1977 at ff and 27 C. The phase driver therefore holds most of the cold excess, and the remainder sits in other fast logic nodes. Adding capacitance is a circuit change and was not made here.

## Measuring CPU time on this machine

The CPU time of one run depends strongly on what else runs on the machine. The unchanged tt channel deck took 595 CPU-s at a load average near 5 (`base_channel_tt`) and 307 CPU-s half an hour later (`full/base2_tt`), with identical figures. A setting is therefore compared against a baseline run at the same time, or by its iteration and time-point counts on a slice.

## Settings tried

Every attempt adds one `.option` line to the tt channel deck that signoff generated at commit d35b725, and runs it with the same ngspice and post script. The table gives the figures that moved most. Besides these, chgtol=1e-13 lowered gain_a, gain_b and fs_gain by 0.10 to 0.15%, and the closed-loop ripple in microvolts moves with the ripple ratio. Every other figure stayed within 0.1%.

| Setting | CPU-s | gain | gain_mismatch_pct | offset_uv | plate_min_ma | ripple_a_db, ripple_b_db | Run |
|---|---|---|---|---|---|---|---|
| today's settings | 595 | 599.671 | 0.10614 | 0.0227 | 0.49871 | 59.01, 59.04 | `base_channel_tt` |
| today's settings, again | 307 | 599.671 | 0.10614 | 0.0227 | 0.49871 | 59.01, 59.05 | `full/base2_tt` |
| chgtol=1e-13 | 349 | 598.796 | 0.0706 | 0.192 | 0.49872 | 51.68, 42.10 | `full/chg13_tt` |
| reltol=2e-3 | 245 | 599.669 | 0.11438 | 0.0247 | 0.49538 | 56.57, 56.62 | `full/rel2_tt` |
| reltol=2e-3, chgtol=5e-15 | 291 | 599.726 | 0.09979 | 0.0248 | 0.48478 | 54.07, 54.82 | `full/rc_tt` |
| chgtol=3e-15, tighter than today | 376 | 599.795 | 0.11098 | 0.0505 | 0.49872 | 55.78, 55.75 | `full/chg3m15_tt` |

None of them keeps every figure within the tolerance of the comparison (0.1%, 0.005 percentage points of gain mismatch, 0.1 uV of offset, 0.1 dB of ripple), so no setting was changed in the benches. Only `full/rc_tt` ran beside a baseline run, `full/base2_tt`, and it saved 5% of CPU against it. The other CPU times come from different loads and are not comparable with each other.

The same deck run twice gave closed-loop ripple residuals 0.06% apart, so the runs are not exactly repeatable either. The tighter charge tolerance, which costs more time, moved the closed-loop ripple by 3.2 dB, the offset by 0.03 uV and the gain mismatch by 0.005 percentage points. Today's figures are therefore not converged to within the comparison's tolerance, and any change of step control moves them by more than it allows. The ripple, offset and gain-mismatch figures are all far inside their limits (ripple at least 26 dB, offset at most 40 uV, mismatch at most 0.6%). The closed-loop ripple residual of 3.6 to 6.3 uV is about a thousandth of the loop-open ripple, and it changed with every step control tried. The smallest plate current within a spin period is read at the spin edges on the 20 ns grid that `linearize` makes, so it follows where the time points fall.

Settings tried on 50 us tt slices and 3 us or 20 us ff_cold slices, compared by iterations:

| Setting | Slice | Iterations, today's settings | Iterations | Note |
|---|---|---|---|---|
| bypass=1 | tt, 50 us | 14,991 | 15,257 | output mean moved by 6 mV, not used |
| step limit 250 ns | tt, 50 us | 14,991 | 14,634 | 2% |
| chgtol=3e-14 | tt, 50 us | 14,991 | 13,027 | |
| reltol=2e-3 | tt, 50 us | 14,991 | 10,900 | |
| reltol=2e-3, chgtol=2.5e-15 | tt, 50 us | 14,991 | 12,512 | |
| itl4=5, itl4=40, itl1=30 | ff_cold, 20 us | 23,380 | 23,380 | no effect |
| gmin=1e-10 | ff_cold, 3 us | 4657 | 4336 | |
| rshunt=1e12 | ff_cold, 3 us | 4657 | 4966 | |
| gshunt=1e-12 | ff_cold, 3 us | 4657 | 4884 | |
| method=gear | ff_cold, 3 us | 4657 | 4534 | 33% more time points |
| abstol=1e-10, vntol=1e-5 | ff_cold, 3 us | 4657 | 4629 | |
| abstol=1e-9 | ff_cold, 3 us | 4657 | 4477 | |
| oldlimit | ff_cold, 3 us | 4657 | 4657 | |
| sequencer bridges replaced by fixed sources | ff_cold, 3 us | 4657 | 5420 | measurement only |

No simulator setting removes the failed Newton attempts at -40 C. The Icarus bridges are not their cause, since the slice without them fails as often.

## Budgets

The runs below use today's settings at commit d35b725, with other work sharing the machine at a load average of 3 to 5.

| Bench | Corner | CPU today | Budget | Run |
|---|---|---|---|---|
| channel | tt | 307 to 595 s, by machine load | 360 s | `full/base2_tt`, `base_channel_tt` |
| channel | ff_cold | 1987 s | 360 s | `ch_ff_cold` |
| selftest | tt | 837 s | 600 s | `st_tt` |
| selftest | ff_cold | 2972 s | 600 s | `st_ff_cold` |

Both self-tests passed the healthy test and failed the one with the stimulus held low. The tt channel meets its budget of 6 CPU-minutes only on a lightly loaded machine, and the tt self-test misses its budget of 10 by 40%. The cold corners cannot meet theirs while the phase driver makes Newton fail at every edge. Removing those failures would bring ff_cold close to the cost at ff and 27 C, less than half of today's. That needs a change to the phase driver's internal nodes, such as the real wiring and junction load of its first stages, and it has to be checked against the phase driver's own figures. Scaled by the iteration counts of the 3 us slices (1977 against 4657), the ff_cold self-test would then still take about 1250 CPU-s against 600, and the tt self-test already takes 837, so the self-test budget also needs fewer devices or fewer time points per clock.
