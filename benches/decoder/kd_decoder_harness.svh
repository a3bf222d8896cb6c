// Kedrin decoder under test and its clock

logic        clk = 1'b0;
logic        rst_n = 1'b1;
logic [9:0]  code = '0;
logic [24:0] t;

kd_decoder dut (.*);

always #(PERIOD / 2) clk = ~clk;
