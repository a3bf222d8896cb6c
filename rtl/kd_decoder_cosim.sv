// Kedrin decoder wrapper for d_cosim

// Keep one input vector and one output vector, because vlnggen
// reorders separate ports.
module kd_decoder_cosim (
    input  logic [11:0] din,
    output logic [24:0] dout
);

    kd_decoder decoder (
        .clk   (din[10]),
        .rst_n (din[11]),
        .code  (din[9:0]),
        .t     (dout)
    );

endmodule
