.subckt bq_iq_sar_cosim clk rst cmpi cmpq trimi0 trimi1 trimi2 trimi3 trimi4 trimi5
+ trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 cmpi_clk cmpq_clk done vlogic gnd

* input buffers, the real load on clk, rst and both comparators
xinclk clk_std clk vlogic gnd sg13g2_buf_1
xinrst rst_std rst vlogic gnd sg13g2_buf_1
xincmpi cmpi_std cmpi vlogic gnd sg13g2_buf_1
xincmpq cmpq_std cmpq vlogic gnd sg13g2_buf_1

* one threshold, so a bridge never hands Icarus an unknown between two levels
asample [clk_std rst_std cmpi_std cmpq_std] [clk_d rst_d cmpi_d cmpq_d] sample_bridge
.model sample_bridge adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* one input and one output vector of bq_iq_sar_vectors, msb first
asar [clk_d rst_d cmpi_d cmpq_d]
+ [trimi5_d trimi4_d trimi3_d trimi2_d trimi1_d trimi0_d trimq5_d trimq4_d trimq3_d trimq2_d trimq1_d trimq0_d
+ cmpi_clk_d cmpq_clk_d done_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/bq_iq_sar.vvp"] delay=150p

adrive [trimi5_d trimi4_d trimi3_d trimi2_d trimi1_d trimi0_d trimq5_d trimq4_d trimq3_d trimq2_d trimq1_d trimq0_d
+ cmpi_clk_d cmpq_clk_d done_d]
+ [trimi5_a trimi4_a trimi3_a trimi2_a trimi1_a trimi0_a trimq5_a trimq4_a trimq3_a trimq2_a trimq1_a trimq0_a
+ cmpi_clk_a cmpq_clk_a done_a] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=50p t_fall=50p)

* output buffers, so every edge seen outside is a standard-cell edge
xouttrimi0 trimi0 trimi0_a vlogic gnd sg13g2_buf_2
xouttrimi1 trimi1 trimi1_a vlogic gnd sg13g2_buf_2
xouttrimi2 trimi2 trimi2_a vlogic gnd sg13g2_buf_2
xouttrimi3 trimi3 trimi3_a vlogic gnd sg13g2_buf_2
xouttrimi4 trimi4 trimi4_a vlogic gnd sg13g2_buf_2
xouttrimi5 trimi5 trimi5_a vlogic gnd sg13g2_buf_2
xouttrimq0 trimq0 trimq0_a vlogic gnd sg13g2_buf_2
xouttrimq1 trimq1 trimq1_a vlogic gnd sg13g2_buf_2
xouttrimq2 trimq2 trimq2_a vlogic gnd sg13g2_buf_2
xouttrimq3 trimq3 trimq3_a vlogic gnd sg13g2_buf_2
xouttrimq4 trimq4 trimq4_a vlogic gnd sg13g2_buf_2
xouttrimq5 trimq5 trimq5_a vlogic gnd sg13g2_buf_2
xoutclki cmpi_clk cmpi_clk_a vlogic gnd sg13g2_buf_2
xoutclkq cmpq_clk cmpq_clk_a vlogic gnd sg13g2_buf_2
xoutdone done done_a vlogic gnd sg13g2_buf_2

.ends bq_iq_sar_cosim
