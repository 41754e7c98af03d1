# Stability bench notes

bench/stability.sp measures the loop gain of the plate amplifier, the summer and the ripple-loop integrator in one ngspice run, each block as it is instantiated in the channel and with its switches held in one phase. No block's network is copied into the deck. Where a block has more than one switch state, the row figure is the worst state, and every state is also printed under its own name.

| Block | How the loop is opened | Why |
|---|---|---|
| plate_amp | current injection at the named nets XP, XN, OP, ON, FP and FN, read as two-ports | the block will be extracted, which renumbers its devices but keeps its net names |
| summer | the links rlinkp and rlinkn opened, a series voltage source and a shunt current source in their place | the block stays schematic |
| ripple_loop | the links rlink_p and rlink_n between the integrator amplifier's outputs and the switch network opened, with the same double injection | the block stays schematic |

The integrator is measured in three states of the block's own switches, driven by DC levels on its phase ports: transfer of amplifier A (hold pair A as feedback, all four of A's pairs on the inputs, A's bus released), autozero while pair 1 of both amplifiers samples, and autozero with no pair sampling. Each link carries the whole feedback and common-mode sense current of its output, so opening it breaks the differential and the common-mode loop at once, and the two runs of each state drive the two sides in opposition and together. pm_integrator_deg is the worst of the six margins. The floating nodes of the block (the inputs in transfer, the idle pairs, the released bus and the sampling tops) get 1 Tohm paths from the deck, which only give them an operating point.

## Results

Runs of `signoff sim signoff/norspin.toml stability` at each corner, schematic, on the block with its own sampling pairs.

| Corner | pm_plate_amp_deg | pm_plate_amp_cm_deg | pm_summer_deg | pm_summer_cm_deg | pm_integrator_deg | worst integrator state |
|---|---|---|---|---|---|---|
| tt | 94.4 | 51.5 | 79.3 | 70.8 | 63.9 | autozero, no pair sampling |
| ss_hot | 95.6 | 52.6 | 81.4 | 73.8 | 65.7 | autozero, no pair sampling |
| ss_cold | 97.6 | 59.8 | 82.3 | 74.3 | 56.2 | autozero, no pair sampling |
| ff_cold | 93.9 | 52.8 | 76.7 | 67.1 | 61.8 | autozero, no pair sampling |

At tt the integrator's transfer loop reads 84.1 degrees at 1.88 MHz, the same as the hand-built network gave before, and the autozero loop with pair 1 of both amplifiers sampling reads 91.8 degrees.

## Failures met, causes and fixes

The first merged deck, run through the sign-off tool at tt, gave 82.5 degrees for the common-mode loop of the plate amplifier in C1 where the plate amplifier's own deck gave 68.5 degrees, and it took 186 CPU seconds. With all three circuits in one matrix, every run with the plate amplifier in C1 failed Newton, gmin stepping and source stepping, and ngspice fell back to a transient operating point. That leaves the pseudo-resistor nodes of the plate amplifier and the floating hold nodes of the integrator wherever the supply ramp put them. Each block now runs with the sources of the other two set to zero, so its operating point takes the same path as in its own deck, and a run at tt takes about 31 CPU seconds.

The integrator part of the first merged deck rebuilt the ripple loop's switch network by hand, about 110 lines, and its sizes had to follow the block. It was replaced by the block itself with the loop-break links. A first version of the new part drove the series source from the amplifier side and read a loop gain of 0.5 at every frequency, because the source and the injected current then sat on opposite sides of the break. Both now sit on the network side, as in the summer.

The summer's own deck also falls back to a transient operating point, in plain ngspice at ss_cold and in the sign-off setting at ss_hot. The merged deck gives the same figures there, but the summer's margins at those corners rest on that fallback.
