* rinda_seq_io: the co-simulated rinda_seq and its sky130_fd_sc_hd__buf_2 output cells on vddd_seq
* Build it with make cosim. The wrapper reads tests/cases/slice_lines.txt when a run starts.
.subckt rinda_seq_io clk rst_n en vddd_seq vss
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ samp1 samp2 samp3 samp4 out_a1 out_a2 out_a3 out_a4 out_b1 out_b2 out_b3 out_b4
+ ref_en buf_en bias_en ready

* one threshold, since Icarus takes the unknown state between two thresholds as a second edge
.model seq_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
aseq_in [clk rst_n en] [d_clk d_rst_n d_en] seq_in

* 0.3 ns from a clock edge to an output, about a flop's clock-to-Q at tt
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rinda_seq_cosim.vvp"] delay=0.3n
* the first bit of each list is the MSB of the wrapper's vector
aseq [d_clk d_rst_n d_en]
+ [q_dac9 q_dac8 q_dac7 q_dac6 q_dac5 q_dac4 q_dac3 q_dac2 q_dac1 q_dac0
+ q_samp4 q_samp3 q_samp2 q_samp1 q_out_a4 q_out_a3 q_out_a2 q_out_a1 q_out_b4 q_out_b3 q_out_b2 q_out_b1
+ q_ref_en q_buf_en q_bias_en q_ready] seq_cosim

* 100 ps edges, as a flop's own output (XSPICE defaults to 1 ns)
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1f t_rise=100p t_fall=100p
aseq_out [q_dac9 q_dac8 q_dac7 q_dac6 q_dac5 q_dac4 q_dac3 q_dac2 q_dac1 q_dac0 q_samp4 q_samp3 q_samp2
+ q_samp1 q_out_a4 q_out_a3 q_out_a2 q_out_a1 q_out_b4 q_out_b3 q_out_b2 q_out_b1 q_ref_en q_buf_en q_bias_en q_ready]
+ [a_dac9 a_dac8 a_dac7 a_dac6 a_dac5 a_dac4 a_dac3 a_dac2 a_dac1 a_dac0 a_samp4 a_samp3 a_samp2
+ a_samp1 a_out_a4 a_out_a3 a_out_a2 a_out_a1 a_out_b4 a_out_b3 a_out_b2 a_out_b1 a_ref_en a_buf_en a_bias_en a_ready] seq_out

* output cells
xo_dac0 a_dac0 vss vss vddd_seq vddd_seq dac0 sky130_fd_sc_hd__buf_2
xo_dac1 a_dac1 vss vss vddd_seq vddd_seq dac1 sky130_fd_sc_hd__buf_2
xo_dac2 a_dac2 vss vss vddd_seq vddd_seq dac2 sky130_fd_sc_hd__buf_2
xo_dac3 a_dac3 vss vss vddd_seq vddd_seq dac3 sky130_fd_sc_hd__buf_2
xo_dac4 a_dac4 vss vss vddd_seq vddd_seq dac4 sky130_fd_sc_hd__buf_2
xo_dac5 a_dac5 vss vss vddd_seq vddd_seq dac5 sky130_fd_sc_hd__buf_2
xo_dac6 a_dac6 vss vss vddd_seq vddd_seq dac6 sky130_fd_sc_hd__buf_2
xo_dac7 a_dac7 vss vss vddd_seq vddd_seq dac7 sky130_fd_sc_hd__buf_2
xo_dac8 a_dac8 vss vss vddd_seq vddd_seq dac8 sky130_fd_sc_hd__buf_2
xo_dac9 a_dac9 vss vss vddd_seq vddd_seq dac9 sky130_fd_sc_hd__buf_2
xo_samp1 a_samp1 vss vss vddd_seq vddd_seq samp1 sky130_fd_sc_hd__buf_2
xo_samp2 a_samp2 vss vss vddd_seq vddd_seq samp2 sky130_fd_sc_hd__buf_2
xo_samp3 a_samp3 vss vss vddd_seq vddd_seq samp3 sky130_fd_sc_hd__buf_2
xo_samp4 a_samp4 vss vss vddd_seq vddd_seq samp4 sky130_fd_sc_hd__buf_2
xo_out_a1 a_out_a1 vss vss vddd_seq vddd_seq out_a1 sky130_fd_sc_hd__buf_2
xo_out_a2 a_out_a2 vss vss vddd_seq vddd_seq out_a2 sky130_fd_sc_hd__buf_2
xo_out_a3 a_out_a3 vss vss vddd_seq vddd_seq out_a3 sky130_fd_sc_hd__buf_2
xo_out_a4 a_out_a4 vss vss vddd_seq vddd_seq out_a4 sky130_fd_sc_hd__buf_2
xo_out_b1 a_out_b1 vss vss vddd_seq vddd_seq out_b1 sky130_fd_sc_hd__buf_2
xo_out_b2 a_out_b2 vss vss vddd_seq vddd_seq out_b2 sky130_fd_sc_hd__buf_2
xo_out_b3 a_out_b3 vss vss vddd_seq vddd_seq out_b3 sky130_fd_sc_hd__buf_2
xo_out_b4 a_out_b4 vss vss vddd_seq vddd_seq out_b4 sky130_fd_sc_hd__buf_2
xo_ref_en a_ref_en vss vss vddd_seq vddd_seq ref_en sky130_fd_sc_hd__buf_2
xo_buf_en a_buf_en vss vss vddd_seq vddd_seq buf_en sky130_fd_sc_hd__buf_2
xo_bias_en a_bias_en vss vss vddd_seq vddd_seq bias_en sky130_fd_sc_hd__buf_2
xo_ready a_ready vss vss vddd_seq vddd_seq ready sky130_fd_sc_hd__buf_2
.ends rinda_seq_io
