// Kedrin decoder reset testbench

`timescale 1ns / 1ps

module kd_decoder_reset_tb;

    import kd_decoder_model::*;

    localparam int SHOWN = 10;

    `include "kd_decoder_harness.svh"

    // Codes held in the input and output registers, cleared by reset
    logic [9:0]  captured = '0;
    logic [9:0]  shown_code = '0;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            captured <= '0;
            shown_code <= '0;
        end else begin
            captured <= code;
            shown_code <= captured;
        end
    end

    int          checks = 0;
    int          under_reset = 0;
    int          unknowns = 0;
    int          mismatches = 0;
    int          shown = 0;
    int          cycles = 0;
    int          cycle_limit = 100;
    int          segment_length = 300;
    integer      seed = 104729;

    // Stop a run that outlives its stimulus
    always @(posedge clk) begin
        cycles++;
        if (cycles > cycle_limit)
            $fatal(1, "decoder reset tb: time-out after %0d clock cycles", cycles);
    end

    // Count unknown bits, and known bits that differ from the model
    task automatic check(input string where);
        logic [24:0] expected;
        int          unknown_bits = 0;
        bit          wrong = 0;
        expected = rst_n ? decode(shown_code) : '0;
        checks++;
        if (!rst_n)
            under_reset++;
        for (int k = 0; k < 25; k++) begin
            if ($isunknown(t[k]))
                unknown_bits++;
            else if (t[k] !== expected[k])
                wrong = 1;
        end
        unknowns += unknown_bits;
        if (wrong)
            mismatches++;
        if ((unknown_bits > 0 || wrong) && shown < SHOWN) begin
            shown++;
            $display("decoder reset tb: %s at %0t, rst_n %b, t = %025b, expected %025b",
                     where, $realtime, rst_n, t, expected);
        end
    endtask

    // Present one code after a rising edge, then check t
    task automatic present(input logic [9:0] value);
        @(posedge clk);
        #(DRIVE) code = value;
        #(CHECK - DRIVE) check("cycle check");
    endtask

    task automatic run_codes(input int count);
        repeat (count)
            present(10'($random(seed)));
    endtask

    // Assert reset after a delay, check t before the next edge, hold reset over
    // some rising edges, release it between edges and run on
    task automatic hold_reset(input real delay, input int edges, input string name);
        #(delay) rst_n = 1'b0;
        $display("decoder reset tb: %s asserted at %0t", name, $realtime);
        #0.4 check({name, ", before the next edge"});
        repeat (edges)
            present(10'($random(seed)));
        #0.3 rst_n = 1'b1;
        $display("decoder reset tb: %s released at %0t", name, $realtime);
        run_codes(segment_length);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("segment=%d", segment_length));
        cycle_limit = 3 * segment_length + 40;
        $display("decoder reset tb: %0d random codes a segment, seed %0d", segment_length, seed);

        // Start under reset, before the first rising edge
        hold_reset(1.0, 4, "first reset");

        // Assert reset between edges and hold it over six rising edges
        hold_reset(0.3, 6, "mid-run reset");

        // Pulse reset between two edges
        hold_reset(0.3, 0, "reset pulse");

        $display("decoder reset tb: %0d checks, %0d under reset, %0d mismatching checks",
                 checks, under_reset, mismatches);
        $display("checks = %0d", checks);
        $display("reset_checks = %0d", under_reset);
        $display("reset_mismatches = %0d", mismatches);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
