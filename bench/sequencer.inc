* sequencer in icarus, behind bridges; the bench's own overrides of hold and stim sit between
aadc [clk en ready sela test cmp] [clk_d en_d ready_d sela_d test_d cmp_d] seq_adc
adut [clk_d en_d ready_d sela_d test_d cmp_d] [init_d hold_seq stim_seq pol_d strobe_d pass_d] seq_cosim
ahold [hold_seq hold_force] hold_d seq_or
astim [stim_seq stim_allow] stim_d seq_and
aforce [hold_force_a stim_allow_a] [hold_force stim_allow] seq_adc
adac [init_d hold_d stim_d pol_d strobe_d pass_d] [init_o hold_o stim_o pol_o strobe_o pass] seq_dac
rinit init_o init 1k
rhold hold_o hold 1k
rstim stim_o stim 1k
rpol pol_o pol 1k
rstrobe strobe_o strobe 1k
rpass pass 0 1meg
* one threshold: a band between in_low and in_high passes x, which the flops take as a second edge
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model seq_dac dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model seq_or d_or
.model seq_and d_and
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/norspin_seq.vvp"]
