// Kedrin decoder reference model

package kd_decoder_model;

    // Clock period, and the code change and check instants after each rising edge, in ns
    localparam real PERIOD = 5.0;
    localparam real DRIVE = 1.5;
    localparam real CHECK = 3.5;

    // Decode from shifted masks
    function automatic logic [24:0] decode(input logic [9:0] value);
        logic [7:0]  msb;
        logic [15:0] middle;
        msb = (8'd1 << value[9:7]) - 8'd1;
        middle = (16'd1 << value[6:3]) - 16'd1;
        return {value[0], value[1], value[2], middle[14:0], msb[6:0]};
    endfunction

endpackage
