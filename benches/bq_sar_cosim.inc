.subckt bq_sar_cosim clk rst cmp trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk done vlogic gnd

* input buffers, the real load on clk, rst and cmp
xinclk clk_std clk vlogic gnd sg13g2_buf_1
xinrst rst_std rst vlogic gnd sg13g2_buf_1
xincmp cmp_std cmp vlogic gnd sg13g2_buf_1

* one threshold, so a bridge never hands Icarus an unknown between two levels
asample [clk_std rst_std cmp_std] [clk_d rst_d cmp_d] sample_bridge
.model sample_bridge adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* ports in declaration order of bq_sar, vectors msb first
asar [clk_d rst_d cmp_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_clk_d done_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/bq_sar.vvp"] delay=150p

adrive [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp_clk_d done_d]
+ [trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a cmp_clk_a done_a] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=50p t_fall=50p)

* output buffers, so every edge seen outside is a standard-cell edge
xouttrim0 trim0 trim0_a vlogic gnd sg13g2_buf_2
xouttrim1 trim1 trim1_a vlogic gnd sg13g2_buf_2
xouttrim2 trim2 trim2_a vlogic gnd sg13g2_buf_2
xouttrim3 trim3 trim3_a vlogic gnd sg13g2_buf_2
xouttrim4 trim4 trim4_a vlogic gnd sg13g2_buf_2
xouttrim5 trim5 trim5_a vlogic gnd sg13g2_buf_2
xoutclk cmp_clk cmp_clk_a vlogic gnd sg13g2_buf_2
xoutdone done done_a vlogic gnd sg13g2_buf_2

.ends bq_sar_cosim
