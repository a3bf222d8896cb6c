// Kedrin binary-to-thermometer decoder

module kd_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  code,
    output logic [24:0] t
);

    logic [9:0]  code_q;
    logic [24:0] t_next;

    // Register the input code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code_q <= '0;
        else
            code_q <= code;
    end

    // Decode the three segments
    for (genvar i = 0; i < 7; i++) begin : g_msb
        assign t_next[i] = code_q[9:7] > 3'(i);
    end
    for (genvar i = 0; i < 15; i++) begin : g_middle
        assign t_next[7 + i] = code_q[6:3] > 4'(i);
    end
    assign t_next[24:22] = {code_q[0], code_q[1], code_q[2]};

    // Register the thermometer outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            t <= '0;
        else
            t <= t_next;
    end

endmodule
