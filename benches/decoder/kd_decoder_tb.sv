// Kedrin decoder testbench

`timescale 1ns / 1ps

module kd_decoder_tb;

    import kd_decoder_model::*;

    localparam int SINE_SIZE = 256;
    localparam int SHOWN = 10;
    localparam int LINE_SIZE = 8;
    localparam int PHASES = 4;
    localparam int IDLE = 0, EVERY_CODE = 1, SINE = 2, RANDOM = 3;

    `include "kd_decoder_harness.svh"

    int          checks [PHASES];
    int          failures [PHASES];
    int          shown = 0;
    int          cycles = 0;
    int          cycle_limit = 100;
    logic [9:0]  previous_code = '0;
    logic [9:0]  older_code = '0;
    int          previous_phase = IDLE;
    int          older_phase = IDLE;

    // Stop a run that outlives its stimulus
    always @(posedge clk) begin
        cycles++;
        if (cycles > cycle_limit)
            $fatal(1, "decoder tb: time-out after %0d clock cycles", cycles);
    end

    // Present one code after a rising edge and check the code of two edges before.
    // The code of one edge before is in the input register only, so t must not show it.
    task automatic present(input logic [9:0] value, input int phase);
        logic [24:0] expected;
        @(posedge clk);
        #(DRIVE) code = value;
        #(CHECK - DRIVE);
        expected = decode(older_code);
        checks[older_phase]++;
        if (t !== expected) begin
            failures[older_phase]++;
            if (shown < SHOWN) begin
                shown++;
                if (previous_code != older_code && t === decode(previous_code))
                    $display("decoder tb: at %0t t = %025b shows code %0d one edge early, not %0d",
                             $realtime, t, previous_code, older_code);
                else
                    $display("decoder tb: at %0t t = %025b, expected %025b for code %0d",
                             $realtime, t, expected, older_code);
            end
        end
        older_code = previous_code;
        older_phase = previous_phase;
        previous_code = value;
        previous_phase = phase;
    endtask

    // Read one line of one to three hex digits, or give -1. The line arrives
    // right-aligned in a reg, because Icarus 12 reads $fgets into regs only.
    function automatic int hex_code(input logic [8 * LINE_SIZE - 1:0] text);
        int length = 0;
        int number = 0;
        bit bad = 0;
        logic [7:0] character;
        for (int k = LINE_SIZE - 1; k >= 0; k--) begin
            character = text[8 * k +: 8];
            if (character != 8'h00 && !(k == 0 && character == "\n")) begin
                length++;
                if (character >= "0" && character <= "9")
                    number = 16 * number + character - "0";
                else if (character >= "a" && character <= "f")
                    number = 16 * number + character - "a" + 10;
                else if (character >= "A" && character <= "F")
                    number = 16 * number + character - "A" + 10;
                else
                    bad = 1;
            end
        end
        if (bad || length < 1 || length > 3 || number > 1023)
            return -1;
        return number;
    endfunction

    function automatic string phase_name(input int phase);
        case (phase)
            IDLE:       return "idle";
            EVERY_CODE: return "every code";
            SINE:       return "sine record";
            default:    return "random";
        endcase
    endfunction

    logic [9:0]  sine [SINE_SIZE];
    string       path;
    int          file;
    logic [8 * LINE_SIZE - 1:0] line;
    int          number;
    int          sine_length;
    int          random_length = 20000;
    integer      seed = 7919;
    int          total_checks;
    int          total_failures;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Check the model on known codes
        if (decode(10'd0) !== 25'h0 || decode(10'd1023) !== 25'h1ffffff
                || decode(10'd1) !== 25'h1000000 || decode(10'd4) !== 25'h0400000
                || decode(10'd8) !== 25'h0000080 || decode(10'd128) !== 25'h0000001
                || decode(10'd515) !== 25'h180000f || decode(10'd120) !== 25'h03fff80)
            $fatal(1, "decoder tb: the reference model fails its known codes");

        // Read the sine record
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "decoder tb: no +codes=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "decoder tb: cannot open %s", path);
        sine_length = 0;
        while ($fgets(line, file) != 0) begin
            number = hex_code(line);
            if (number < 0)
                $fatal(1, "decoder tb: %s has an unreadable code at line %0d", path,
                       sine_length + 1);
            if (sine_length == SINE_SIZE)
                $fatal(1, "decoder tb: %s holds over %0d codes", path, SINE_SIZE);
            sine[sine_length] = 10'(number);
            sine_length++;
        end
        $fclose(file);
        if (sine_length < 2)
            $fatal(1, "decoder tb: %s holds %0d codes", path, sine_length);

        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("random=%d", random_length));
        cycle_limit = 1024 + sine_length + 1 + random_length + 20;
        $display("decoder tb: %0d sine codes from %s, %0d random codes, seed %0d",
                 sine_length, path, random_length, seed);

        // Reset from the first nanosecond, released between edges
        #1.0 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1.0 rst_n = 1'b1;

        // Step through every code
        for (int value = 0; value < 1024; value++)
            present(10'(value), EVERY_CODE);
        $display("decoder tb: every code presented");

        // Play the sine record and wrap to its first code
        for (int k = 0; k <= sine_length; k++)
            present(sine[k % sine_length], SINE);
        $display("decoder tb: sine record presented, with its wrap");

        // Random codes
        for (int k = 0; k < random_length; k++) begin
            present(10'($random(seed)), RANDOM);
            if ((k + 1) % 5000 == 0)
                $display("decoder tb: %0d random codes presented, %0d failures so far",
                         k + 1, failures[RANDOM]);
        end

        // Flush the last two codes
        repeat (2)
            present(previous_code, RANDOM);

        total_checks = 0;
        total_failures = 0;
        for (int phase = 0; phase < PHASES; phase++) begin
            $display("decoder tb: %s, %0d checks, %0d failures", phase_name(phase),
                     checks[phase], failures[phase]);
            total_checks += checks[phase];
            total_failures += failures[phase];
        end
        $display("checks = %0d", total_checks);
        $display("failures = %0d", total_failures);
        $finish;
    end

endmodule
