// test_controller reset test

`timescale 1ns / 1ps

module controller_reset;

    localparam realtime HALF_PERIOD = 500ns;

    // pads of a quiet controller and of one clocked through its reset
    logic quiet_en, quiet_clk, quiet_data;
    logic clocked_en, clocked_clk, clocked_data;
    wire  [2:0] quiet_out, clocked_out;

    // sample delays after each reset, from just past the flip-flops' delay to well after
    realtime sample_times[4] = '{5ns, 45ns, 450ns, 4500ns};

    string names[3] = '{"mod_force", "sel_mod", "sel_div"};

    int unknown_bits = 0;
    int samples = 0;

    test_controller quiet (
        .test_en  (quiet_en),
        .test_clk (quiet_clk),
        .test_data(quiet_data),
        .sel_div  (quiet_out[2]),
        .sel_mod  (quiet_out[1]),
        .mod_force(quiet_out[0])
    );

    test_controller clocked (
        .test_en  (clocked_en),
        .test_clk (clocked_clk),
        .test_data(clocked_data),
        .sel_div  (clocked_out[2]),
        .sel_mod  (clocked_out[1]),
        .mod_force(clocked_out[0])
    );

    // count unknown outputs
    // A known 1 in reset means that the reset did not act at all, and the test stops there.
    task automatic check_reset(input string case_name, input logic [2:0] outputs);
        samples++;
        for (int bit_index = 2; bit_index >= 0; bit_index--) begin
            if ($isunknown(outputs[bit_index])) begin
                unknown_bits++;
                $display("unknown: %s at %t, %s is %b", case_name, $realtime, names[bit_index],
                         outputs[bit_index]);
            end else if (outputs[bit_index] !== 1'b0) begin
                $fatal(1, "%s at %t: %s is 1 while test_en is low", case_name, $realtime,
                       names[bit_index]);
            end
        end
    endtask

    // clock one bit into the quiet controller
    task automatic clock_quiet(input logic data);
        quiet_data = data;
        #(HALF_PERIOD) quiet_clk = 1'b1;
        #(HALF_PERIOD) quiet_clk = 1'b0;
    endtask

    // run the clocked controller's clock and data from power-up to the end
    initial begin
        #10ns clocked_clk = 1'b0;
        forever #(HALF_PERIOD) clocked_clk = ~clocked_clk;
    end

    initial begin
        #10ns clocked_data = 1'b0;
        forever #(3 * HALF_PERIOD) clocked_data = ~clocked_data;
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // hold the pads unknown until the pull-downs take them low
        quiet_en = 1'bx;
        quiet_clk = 1'bx;
        quiet_data = 1'bx;
        clocked_en = 1'bx;
        #10ns;
        quiet_en = 1'b0;
        quiet_clk = 1'b0;
        quiet_data = 1'b0;
        clocked_en = 1'b0;

        // sample the quiet controller, no clock
        $display("case power_up: test_en low, no clock");
        foreach (sample_times[index]) begin
            #(sample_times[index]) check_reset("power_up", quiet_out);
        end

        // sample the clocked controller on both clock levels through six clock periods
        $display("case clock_in_reset: test_en low, test_clk running");
        repeat (12) begin
            @(clocked_clk) #(HALF_PERIOD / 2) check_reset("clock_in_reset", clocked_out);
        end

        // load code 101 (modulator gate, modulator forced)
        $display("case mid_frame: test_en falls inside a frame");
        #(HALF_PERIOD) quiet_en = 1'b1;
        clock_quiet(1'b1);
        clock_quiet(1'b0);
        clock_quiet(1'b1);

        // check that the code arrived
        // An unknown here means that the reset left the counter or the shift register unknown.
        samples++;
        if ($isunknown(quiet_out)) begin
            for (int bit_index = 2; bit_index >= 0; bit_index--)
                if ($isunknown(quiet_out[bit_index])) begin
                    unknown_bits++;
                    $display("unknown: mid_frame after code 101 at %t, %s is %b", $realtime,
                             names[bit_index], quiet_out[bit_index]);
                end
        end else if (quiet_out !== 3'b011) begin
            $fatal(1, "mid_frame: code 101 gave outputs %b instead of 011, %s", quiet_out,
                   "so the fall of test_en would be tested from no set state");
        end

        // drop test_en after one bit of the next frame, with the clock high
        quiet_data = 1'b0;
        #(HALF_PERIOD) quiet_clk = 1'b1;
        #(HALF_PERIOD / 2) quiet_en = 1'b0;
        foreach (sample_times[index]) begin
            #(sample_times[index]) check_reset("mid_frame", quiet_out);
        end

        // keep clocking in reset, then sample again
        quiet_clk = 1'b0;
        repeat (3) clock_quiet(1'b1);
        #(HALF_PERIOD) check_reset("mid_frame", quiet_out);

        // report
        $display("checked %0d samples of the three outputs", samples);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
