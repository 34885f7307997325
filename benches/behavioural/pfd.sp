* tri-state detector of XSPICE flip-flops; every delay is set because XSPICE
* defaults to 1 ns
.subckt behavioural_pfd ref fb up dn vss reset_delay=150e-12
.model pfd_adc adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)
.model pfd_flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0 rise_delay=20e-12 fall_delay=20e-12)
.model pfd_and d_and(rise_delay=20e-12 fall_delay=20e-12)
.model pfd_buffer d_buffer(rise_delay={reset_delay} fall_delay={reset_delay})
.model pfd_one d_pullup(load=1e-12)
.model pfd_zero d_pulldown(load=1e-12)
a_in [ref fb] [dref dfb] pfd_adc
a_one high pfd_one
a_zero low pfd_zero
a_up high dref low reset dup dupb pfd_flop
a_dn high dfb low reset ddn ddnb pfd_flop
a_and [dup ddn] both pfd_and
a_delay both reset pfd_buffer
a_out [dup ddn] [up dn] pfd_dac
.ends behavioural_pfd
