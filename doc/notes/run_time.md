# Run time of the whole-channel benches

## Where the time goes

A whole-channel transient is about 460 SKY130 devices stepped through the nine bench phases, which switch 6.5 times in every 2.5 us clock. Each edge starts a burst of short steps. After a ramp's end breakpoint ngspice restarts at a tenth of the last step and then at most doubles the step, so it takes about a dozen points to climb back to the 100 ns limit. Between 20 and 50 us of the tt channel, 142 time points fall in each clock, 59% of them within 5 ns after a phase edge and 78% within 50 ns. Only about 20 points per clock are 100 ns steps between edges.

A 50 us slice of the channel deck at tt (`x/b50`, run folders here are under /work/runs/cpu) spent 52 CPU-s in total. Parsing the netlist and expanding the subcircuits took 9 s and the transient 43.5 s, of which device evaluation took 29.7 s, LU factorization 7.6 s and the solves 2.5 s. It had 2841 accepted and 620 rejected time points and 14,991 Newton iterations, 4.3 for each point tried. Device evaluation is therefore the cost, and it follows devices times iterations.

The same slice at ff_cold (`x/f50`) took 231 CPU-s, four times as much, with 4235 accepted and 1010 rejected points and 58,563 iterations, 11 for each point tried. Counting iterations point by point from 45 to 49.4 us (`x/f_iter45`) shows where they go. At each clock edge and at most phase edges, three or four Newton attempts fail after about 100 iterations each before a step of less than a picosecond converges. These failed attempts hold 72% of all iterations at ff_cold. At tt the same window has no attempt longer than 62 iterations. ngspice's Newton loop gives up a time point only after 100 iterations, whatever itl4 says, and itl4 of 5, 10 and 40 and itl1 of 30 gave identical counts to the iteration on a 20 us ff_cold slice.

The failures come from the phase driver's logic at -40 C. The phase driver bench deck alone, 6 us at ff, took 5377 iterations at -40 C and 1778 at 27 C. Its clock input chain of two inverters alone, driven like the bench through 1 kOhm with 2 ns edges, took 1774 iterations at ff and -40 C and 898 at 27 C. The first inverter drives only the second one's gates, so its output node carries a few femtofarads. A capacitor of 20 fF on that node brought the count down to 819, 10 fF to 1378, and 5 fF changed nothing. The sizes of either inverter did not matter. As a measurement only, 20 fF on every node of the phase driver took a 3 us ff_cold slice of the channel from 4657 to 2828 iterations, against 1977 at ff and 27 C. The phase driver therefore holds most of the cold excess, and the remainder sits in other fast logic nodes. Adding capacitance is a circuit change and was not made here.

## The cause at -40 C: the kit's 0.15 um nfet

The failures follow one device model. Run folders of this section are under /work/runs/s1. The clock input chain above (two inverters, ff, 1.98 V, -40 C, 10 us) was run again with one transistor at a time replaced by a level-1 model of similar strength (`cold/c12_*`). Replacing either pfet changed nothing (1781 and 1806 iterations). Replacing either nfet removed the excess (926 and 983), so the kit's nfet_01v8 model is where Newton fails. The count does not grow smoothly as the temperature falls. It is 883 at -15 C, about 1350 from -35 C to -20 C and 1774 at -40 C, so whole failed attempts of 100 iterations are added or removed. A sweep of that nfet's drain current in 1 mV steps found no kink and no negative conductance. Stepping the chain one time point at a time (`cold/c12s.sp`) showed two failed attempts of about 105 iterations at the falling clock edge: one while the first inverter switches, with its input at 1.39 V, and one while the second inverter's output rings 86 mV below ground.

The failures depend on the nfet's length, not its width or threshold. With every nfet of the chain at 0.18 um instead of 0.15 um the count is 885, the same as at 27 C, and 0.2, 0.25, 0.35 and 0.5 um give 860 to 766. The lvt nfet at 0.15 um fails like the standard one (1751). The kit models 0.15 um and 0.18 um nfets with different bins, and only the 0.15 um bin fails at -40 C on the fast corner.

The same held for the whole channel. On a 30 us ff_cold slice of the channel deck of commit d3d8e7c (`ff_cold`, 31,116 iterations and 120 CPU-s), lengthening the standard nfets of 0.15 um from 0.15 to 0.18 um gave these counts. The tt slice (`tt`) took 9295.

| nfets at 0.18 um, width unchanged | Iterations | Accepted points | Run |
|---|---|---|---|
| none, as at commit d3d8e7c | 31,116 | 2452 | `ff_cold` |
| every block | 9891 | 1755 | `w1` |
| phase driver | 16,482 | 1929 | `w2` |
| spin matrices | 27,688 | 2346 | `w3` |
| ripple loop, comparator, bias and plate amplifiers | 31,127 | 2454 | `w4` |
| every block but the plate amplifiers | 10,783 | 1768 | `w5` |
| every block but the plate amplifiers, at tt | 9228 | 1739 | `w6` |

The cold excess is gone once every block's standard nfets are 0.18 um long, and tt does not change. Lengthening the pfets (`y1`, 9858) or the lvt nfets (`y2`, 9072) at tt saved nothing, so only the standard nfets were changed. Every standard nfet of 0.15 um is now 0.18 um long, 117 devices in all, with its width raised by 1.2 so that W/L stays. The on-resistance then moves by under 5% at tt and rises by up to 10% at ss_hot, and by 70% for the spin matrices' bias-in switches at ss_hot, whose gate has little overdrive (42 and 180 Ohm before, 48 and 300 Ohm after, at tt and ss_hot, scratch operating points in /work/runs/s1/cold/ron.sp; the plate current still meets its row). The plate amplifier's one such nfet, the INIT inverter, was changed in its layout too. Where a bench models these gates as a load, its capacitance rose by 1.44 (the phase driver bench's sense and bias loads).

Whole runs with the change, each with `signoff sim ... --samples 0 -j 1` and eight runs sharing the machine, so that the CPU times compare with each other and not with the table below:

| Bench | tt | ss_hot | ss_cold | ff_cold | Runs |
|---|---|---|---|---|---|
| channel, CPU-s | 899 | 867 | 971 | 1028 | /work/runs/m1_ch_CORNER |
| startup, CPU-s | | | | 481 | /work/runs/m1_su_ff_cold |

ff_cold now costs 1.14 times tt, where it cost 2.7 to 2.9 times (clean-clone run of commit 7c4a00a, README). The channel figures moved as follows against that run. At ff_cold the gain is 600.6 instead of 595.2 and gain_a and gain_b are 300.3 and 300.4 instead of 297.5 and 297.6, and the worst closed-loop ripple window is 8.7 uV instead of 55.6 uV. Both old ff_cold figures had come from runs whose time points were cut below a picosecond three or four times at most edges. At tt the gain is 599.66 instead of 599.75. The closed-loop ripple is 3.0 uV at tt and 28.4 uV at ss_hot instead of 1.7 and 16.3 uV, so 60.6 dB and 38.8 dB instead of 65.6 and 44.0 dB against at least 26 dB. The larger gates of the spin matrices' switches inject 1.44 times the charge at each spin edge. The phase driver bench gives one P2 pulse per spin period at every corner, the shortest 1.18 us, and a bias stretch of 40.0 ns at tt, 55.3 ns at ss_hot and ss_cold and 28.2 ns at ff_cold (/work/runs/m2_pd_CORNER).

## Phase sources without breakpoints

Each edge of the bench's pulse sources sets two breakpoints, and after each ngspice restarts at a tenth of the step before it. As a measurement of the bench, not a change to it, the nine pulse sources of the tt slice above were replaced by behavioural sources of the same timing whose 2 ns edges are raised cosines, which set no breakpoints (`sm`). Accepted points fell from 1718 to 927, but Newton iterations rose from 9295 to 9802, 10.6 for each accepted point instead of 5.4, and the transient took 36.5 CPU-s instead of 38.5. The step is held by the switching inside the channel, not by the breakpoints. Stepping one clock of the tt slice point by point (`st`, 20 to 22.5 us) found no Newton attempt of 100 iterations and about 85 points in the 6 ns after the falling clock edge, 10 to 100 ps apart, while the clock logic, the transfer and sampling gates and the charge they move settle. The bench sources were left as they are.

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

## Budgets after the 0.18 um nfets

The clean-clone `.ci/run` of commit de02efd, with the 0.18 um nfets and the integrator's 1.7 pF, took 2912 s of wall time on 8 cores and 21,025 s of user and 82 s of system time, about 352 CPU-minutes (README, Run time). With eight runs sharing the machine each channel run took 690 to 781 s of wall time at tt, 703 to 741 s at ss_hot, 773 to 801 s at ss_cold and 862 to 929 s at ff_cold, and the self-tests 1136 to 1377 s. The ff_cold runs now cost 1.2 times the tt runs, against 2.7 times in the run of commit 7c4a00a. The channel runs hold 65% of the whole.

A run's CPU time grows when other runs share the machine. The tt channel deck of commit d3d8e7c took 475 CPU-s alone (`full_tt`, /work/runs/s1) and 899 CPU-s with seven other runs (`m1_ch_tt`). The tt channel deck of commit de02efd, run again after that CI with up to seven other runs joining it after its first four minutes, took 816 CPU-s and gave the CI's figures to every printed digit (/work/runs/m8_ch_tt_idle); an idle-core time of the final circuit was not measured. Eight copies of a 30 us slice at once took 48 to 62 CPU-s each against 41 to 50 CPU-s with one or two, so the growth varies with what else the host runs. On a 2-core machine the runs of `.ci/run` would cost close to their single-run times, but their sum would still be above 200 CPU-minutes: the 18 channel runs alone come to about 150 CPU-minutes at 475 to 570 CPU-s each, and the four self-tests to about 60.

What remains is the work of each run: about 57 time points per microsecond and 5 Newton iterations per point over 494 MOSFETs, set by the switching at the 6.5 phase edges of each clock (sections above). The channel bench's 360 us and the self-test's 566 us are the plan's, and the sample counts are locked. The three attempts on the channel run are the settings study, the phase sources without breakpoints and the 0.18 um nfets; the rows channel_cpu, selftest_cpu and ci_time stay in signoff/pending with these figures.


## After the quiet spin edge

The clean-clone run of commit d53cbd3 took 1204 s of wall time on 8 cores and 8097 s of user plus 37 s of system time, about 136 CPU-minutes, against 352 CPU-minutes for commit de02efd. Each channel run took 303 to 437 s with eight runs sharing the cores, and each self-test 394 to 508 s. The ff_cold channel deck of that commit, run alone on an otherwise idle machine, took 291 s of user and 1.4 s of system time (`signoff sim signoff/norspin.toml channel --corner ff_cold --samples 0`, run /work/runs/m_cpu_ffc), against the 360 CPU-s of the plan. The runs did not record their Newton iterations, so how much of the saving came from the delayed sense drives, which removed the kick at every spin edge where the simulator had cut its steps, and how much from the other changes of the round was not measured.

A second clean-clone run, of commit d74836b (documents only), gave the same figures but took 1533 s of wall time and 11,150 s of user plus 49 s of system time, about 187 CPU-minutes: the channel runs took 301 to 532 s and the self-tests 589 to 752 s, against 303 to 437 s and 394 to 508 s in the first. Nothing else ran on the machine during either. The same work therefore cost up to a third more CPU time from one run to the next, and the 200 CPU-minute budget holds with little margin in the slower run.

The ff_cold self-test deck of commit d74836b, run alone on the idle machine afterwards, took 712 s of user and 3 s of system time (run /work/runs/m_cpu_st_ffc), above the 600 CPU-s of the plan, so selftest_cpu stays in signoff/pending. channel_cpu also stays there: its one idle run (291 CPU-s) is below 360 CPU-s, but with run times that vary by a third between identical runs the margin is not shown.
