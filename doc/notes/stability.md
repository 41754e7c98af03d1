# Stability bench notes

bench/stability.sp runs the loop-gain decks of the plate amplifier, the summer and the ripple-loop integrator in one ngspice run. Each block keeps the measurement its designer wrote. Where a block deck measures more than one switch state, the row figure is the worst state, and every state is also printed under its own name.

## Failures met, causes and fixes

The first merged deck, run through the sign-off tool at tt, gave 82.5 degrees for the common-mode loop of the plate amplifier in C1 where the plate amplifier's own deck gave 68.5 degrees, and it took 186 CPU seconds. With all three circuits in one matrix, every run with the plate amplifier in C1 failed Newton, gmin stepping and source stepping, and ngspice fell back to a transient operating point. That leaves the pseudo-resistor nodes of the plate amplifier and the floating hold nodes of the integrator wherever the supply ramp put them. Opening the summer's links for every run let the plate amplifier converge next to the summer alone, but not with all three blocks powered. Each block now runs with the sources of the other two set to zero, so its operating point takes the same path as in its own deck. The figures then match the block decks, and a run at tt takes about 31 CPU seconds.

The summer's own deck also falls back to a transient operating point, in plain ngspice at ss_cold and in the sign-off setting at ss_hot. The merged deck gives the same figures there, but the summer's margins at those corners rest on that fallback.
