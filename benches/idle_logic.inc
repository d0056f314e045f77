* logic inputs held by standard cells: mid-scale trim, comparator clock low,
* and the comparator output loaded by one buffer
.subckt idle_logic trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vlogic gnd
xtie1 one vlogic vlogic gnd sg13g2_buf_1
xtie0 zero gnd vlogic gnd sg13g2_buf_1
xdrive0 trim0 zero vlogic gnd sg13g2_buf_1
xdrive1 trim1 zero vlogic gnd sg13g2_buf_1
xdrive2 trim2 zero vlogic gnd sg13g2_buf_1
xdrive3 trim3 zero vlogic gnd sg13g2_buf_1
xdrive4 trim4 zero vlogic gnd sg13g2_buf_1
xdrive5 trim5 one vlogic gnd sg13g2_buf_1
xdriveclk cmp_clk zero vlogic gnd sg13g2_buf_1
xcmpload cmp_buffered cmp vlogic gnd sg13g2_buf_1
.ends idle_logic
