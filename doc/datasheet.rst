norspin datasheet
=================

norspin reads two spinning-current Hall plates and delivers their summed Hall voltage at a gain of 600 as a differential voltage. It is built on the SKY130 1.8 V devices, kit poly resistors and MIM capacitors. The sequencer is synthesisable SystemVerilog. The two gain-50 plate amplifiers are drawn (layout/plate_amp.py), and every channel figure below is simulated with their C-only extraction; the other blocks are schematics with estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - EN
     - input
     - enable; bias is off and the sequencer is reset while low
   * - IREF
     - input
     - 10 uA reference current into the block
   * - PA1-PA4, PB1-PB4
     - analog
     - terminals of plates A and B, in order around each plate
   * - CLK
     - input
     - 400 kHz clock; each spin phase starts 30 ns after a rising edge
   * - S1-S4
     - input
     - spin phases, one clock each, 20 ns apart at every edge
   * - C1, C2
     - input
     - output-chopper phases, C1 in S1 and S3, C2 in S2 and S4, from 150 ns after the spin edge to 20 ns
       before the next
   * - SELA, SELB
     - input
     - loop select, one spin period each, switching at the falling CLK edge inside S1, 20 ns apart
   * - TEST
     - input
     - self-test request
   * - THP, THN
     - input
     - self-test threshold, 75 mV differential about VDD/2
   * - OUTP, OUTN
     - output
     - 600 times the Hall voltage, averaged over whole clock periods, for a load of up to 2 pF on each
   * - PASS
     - output
     - self-test result, valid from the end of the test until TEST falls

Operation
---------

After EN rises and the bias block reports READY, the sequencer holds the amplifier input nodes at VDD/2
for eight clocks (INIT). The ripple-reduction loop then serves each amplifier once every 20 us and removes
72% to 80% of its offset ripple in each serve, so that a release with full-scale field has settled to a few
millivolts at the amplifier output within 40 us. The loop acts on the difference of each amplifier's two hold
capacitors. Their common mode is returned to the integrator's autozero level by a capacitor on each integrator
input, which joins the input in every transfer, so a disturbance of the common mode decays with a time
constant of about 30 us. Each sense pair of the spinning matrix closes 14 to 28 ns after the outgoing bias
pair has opened, once its terminals are back at their bridge levels, so the amplifier inputs see less than
3 mV of differential kick at the spin edges.

The output is the sum of both plates' Hall voltages times 300, with full scale at +-1.5 mV of Hall voltage
on both plates (+-0.9 V at the output). The output chopper's deadband shorts the plate amplifiers'
outputs once every clock, so the output carries a 400 kHz component. The gain is that of the output
averaged over whole clock periods, and the output must be averaged over whole clocks or filtered well
below 400 kHz before it is read.

Each plate is biased at 0.5 mA within 3% for arm resistances at 27 C up to 1.9 kOhm at the slow and
hot corner (1.62 V, 80 C) and up to at least 4.6 kOhm, the highest value run, at the slow and cold
corner. The lowest value run, 500 Ohm at the slow and cold corner, gave 0.4939 mA (plate bias
testbench, doc/notes/plate_bias.md). With 1.3 kOhm arms at the slow and hot corner the
channel bench measured 0.4978 mA (``make plate-hot``).

Self-test
---------

A rising TEST freezes both corrections (HOLD) at the next falling CLK edge and routes 1/1024 of each
plate's bias current to the two plate terminals of its active sense pair, on the plate side of the sense
switches and with the sign of a Hall signal. The stimulus is 0.26 mV at -40 C, 0.49 mV at 27 C and 0.67 mV
at 80 C across the plate. The stimulus bench measured 0.263 mV at ss_cold, 0.502 mV at tt, 0.684 mV at
ss_hot and 0.268 mV at ff_cold (stimulus bench, clean-clone run of commit d53cbd3). After eight spin periods the
comparator is strobed against THP-THN, the polarity is reversed, and after eight more spin periods it is
strobed against the swapped threshold. PASS is set when both strobes pass and cleared when TEST falls.
PASS is valid about 174 us after TEST rises. A request made less than 64 clocks (160 us) after INIT ends is held until then.

The plates stay biased during a self-test, so a rail current adds its Hall voltage to the stimulus. The
Hall voltage must stay within 0.09 mV of zero (6% of full scale) for the whole test, or a healthy channel
can fail at -40 C. At ss_cold the healthy test passed and the test with the stimulus held off failed with
+0.09 mV and with -0.09 mV on both plates (``make hall-limits``, commit 890a165).

Characteristics
---------------

The figures at the four sign-off corners are in the results table of the README, with the run that
made them: the clean-clone run of commit d53cbd3, with the plate amplifiers simulated from their
extraction. Without mismatch the channel gain is 598.8 to 604.1 at the four corners and the residual
offset is below 0.1 uV. The ripple loop leaves 12.0 uV of 200 kHz ripple at each amplifier in the
worst 10 us window at tt, 12.4 to 12.6 uV at ss_cold and ff_cold, and 39 to 45 uV at ss_hot. Over the
mismatch samples the channel gain stays within 595.0 to 604.4, the two paths agree to 0.54% over the
eight tt samples, the residual offset stays below 15.5 uV, and the ripple is at least 42.6 dB below
its loop-open level. The plate current stays within 0.493 to 0.505 mA over the tt samples. With
full-scale field present at enable, the plate amplifiers' output common mode settles within 10 mV in
2.5 us after EN and 12.5 us to 17.5 us after a supply ramp. The supply current is 2.19 mA at tt,
including both plates' 1 mA.
