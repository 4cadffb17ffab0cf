// test-mode controller testbench

`timescale 1ns / 1ps

module controller_bench;

    // The tester changes test_data and test_en after the falling edge of the 1 MHz test_clk, where the
    // flow times them. The bench moves them anywhere from 50 ns after a rising edge to 50 ns before the
    // next one, a wider window that still leaves 50 ns of setup and hold at the flip-flops.
    localparam int PERIOD_NS = 1000;
    localparam int HIGH_NS = 500;
    localparam int SETUP_NS = 50;
    localparam int HOLD_NS = 50;
    localparam int GRID_NS = 5;

    localparam int KEEP = 0;
    localparam int DROP = 1;
    localparam int RAISE = 2;

    localparam int RANDOM_CYCLES = 1500;

    logic test_en;
    logic test_clk = 1'b0;
    logic test_data = 1'b0;
    logic sel_div, sel_mod, mod_force;

    test_controller dut (
        .test_en  (test_en),
        .test_clk (test_clk),
        .test_data(test_data),
        .sel_div  (sel_div),
        .sel_mod  (sel_mod),
        .mod_force(mod_force)
    );

    // reference model state
    bit       enabled = 1'b0;
    int       frame_bits = 0;
    bit [2:0] received = 3'b000;
    bit       expect_div = 1'b0;
    bit       expect_mod = 1'b0;
    bit       expect_force = 1'b0;

    int loads[8];
    int cut_frames = 0;

    integer seed = 1;
    int vectors = 0;
    int mismatches = 0;

    // reference model
    task model_reset;
        if (enabled && frame_bits != 0)
            cut_frames = cut_frames + 1;
        enabled = 1'b0;
        frame_bits = 0;
        received = 3'b000;
        expect_div = 1'b0;
        expect_mod = 1'b0;
        expect_force = 1'b0;
    endtask

    task model_sample(input bit value);
        if (enabled) begin
            received = {received[1:0], value};
            frame_bits = frame_bits + 1;
            if (frame_bits == 3) begin
                case (received[2:1])
                    2'b01:   {expect_div, expect_mod} = 2'b10;
                    2'b10:   {expect_div, expect_mod} = 2'b01;
                    default: {expect_div, expect_mod} = 2'b00;
                endcase
                expect_force = received[0];
                loads[received] = loads[received] + 1;
                frame_bits = 0;
            end
        end
    endtask

    // compare the outputs one nanosecond after an event
    task automatic check(input string event_name);
        #1;
        vectors = vectors + 1;
        if ({sel_div, sel_mod, mod_force} !== {expect_div, expect_mod, expect_force}) begin
            mismatches = mismatches + 1;
            $display("MISMATCH vector %0d at %0t after %s: test_en %b test_clk %b test_data %b, frame bit %0d, expected sel_div sel_mod mod_force %b%b%b, got %b%b%b",
                     vectors, $time, event_name, test_en, test_clk, test_data, frame_bits,
                     expect_div, expect_mod, expect_force, sel_div, sel_mod, mod_force);
        end
    endtask

    // drive one pin and check
    task automatic drive_clock(input bit value);
        test_clk = value;
        if (value)
            model_sample(test_data);
        check(value ? "test_clk rise" : "test_clk fall");
    endtask

    task automatic drive_data(input bit value);
        test_data = value;
        check("test_data change");
    endtask

    task automatic drive_enable(input bit value);
        test_en = value;
        if (value)
            enabled = 1'b1;
        else
            model_reset();
        check(value ? "test_en rise" : "test_en fall");
    endtask

    function int pick(input int low, input int high);
        pick = low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Draw event times on a 5 ns grid, so that two events either coincide or lie further apart than
    // the 1 ns that each check waits.
    function int pick_time(input int low, input int high);
        pick_time = GRID_NS * pick((low + GRID_NS - 1) / GRID_NS, high / GRID_NS);
    endfunction

    time period_start = 0;

    task automatic wait_for(input int offset);
        if ($time < period_start + offset)
            #(period_start + offset - $time);
    endtask

    // Run one test_clk period that ends on the rising edge which samples value. The data may first take
    // the wrong value, and it settles at a time drawn towards the ends of the allowed window.
    int settle_at, glitch_at, enable_at, stretch;
    bit glitch;

    task clock_bit(input bit value, input int enable_action);
        stretch = (pick(0, 9) == 0) ? pick_time(5, 4000) : 0;
        case (pick(0, 3))
            0:       settle_at = HOLD_NS;
            1:       settle_at = PERIOD_NS + stretch - SETUP_NS;
            default: settle_at = pick_time(HOLD_NS, PERIOD_NS + stretch - SETUP_NS);
        endcase
        glitch = (pick(0, 2) == 0) && (settle_at > HOLD_NS);
        glitch_at = pick_time(HOLD_NS, settle_at - GRID_NS);
        enable_at = pick_time(HOLD_NS, PERIOD_NS + stretch - SETUP_NS);

        fork
            begin
                wait_for(HIGH_NS);
                drive_clock(1'b0);
            end
            begin
                if (glitch) begin
                    wait_for(glitch_at);
                    drive_data(!value);
                end
                wait_for(settle_at);
                if (test_data !== value)
                    drive_data(value);
            end
            begin
                if (enable_action != KEEP) begin
                    wait_for(enable_at);
                    drive_enable(enable_action == RAISE);
                end
            end
        join

        wait_for(PERIOD_NS + stretch);
        period_start = $time;
        drive_clock(1'b1);
    endtask

    task send_frame(input bit [2:0] code);
        for (int i = 2; i >= 0; i = i - 1)
            clock_bit(code[i], KEEP);
    endtask

    // move test_en with test_clk held low for a period either side
    task idle_enable(input bit value);
        clock_idle();
        drive_enable(value);
        clock_idle();
    endtask

    task clock_idle;
        wait_for(PERIOD_NS);
        period_start = $time;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("controller bench: seed %0d", seed);

        // pull test_en low from unknown, as the pad's pull-down does at power-up
        test_en = 1'b0;
        check("power-up with test_en low");
        clock_idle();

        // clock while held in reset
        $display("controller bench: clocks with test_en low");
        for (int i = 0; i < 12; i = i + 1)
            clock_bit(pick(0, 1), KEEP);

        // load every code in its own enable window
        $display("controller bench: every code");
        for (int code = 0; code < 8; code = code + 1) begin
            clock_bit(code[2], RAISE);
            clock_bit(code[1], KEEP);
            clock_bit(code[0], KEEP);
            clock_bit(pick(0, 1), KEEP);
            clock_bit(pick(0, 1), KEEP);
            clock_bit(pick(0, 1), DROP);
            clock_bit(pick(0, 1), KEEP);
        end

        // back-to-back frames through every pair of codes
        $display("controller bench: back-to-back frames");
        idle_enable(1'b1);
        for (int first = 0; first < 8; first = first + 1)
            for (int second = 0; second < 8; second = second + 1) begin
                send_frame(first[2:0]);
                send_frame(second[2:0]);
            end
        idle_enable(1'b0);

        // frames cut short by test_en, then a whole frame to show the count restarted
        $display("controller bench: frames cut short");
        for (int code = 0; code < 8; code = code + 1)
            for (int cut = 1; cut <= 5; cut = cut + 1) begin
                idle_enable(1'b1);
                send_frame(3'(7 - code));
                for (int i = 0; i < cut; i = i + 1)
                    clock_bit(pick(0, 1), KEEP);
                clock_bit(pick(0, 1), DROP);
                clock_bit(pick(0, 1), KEEP);
                clock_bit(code[2], RAISE);
                clock_bit(code[1], KEEP);
                clock_bit(code[0], KEEP);
                clock_bit(pick(0, 1), DROP);
            end

        // random bits with random enable changes
        $display("controller bench: %0d random periods", RANDOM_CYCLES);
        for (int i = 0; i < RANDOM_CYCLES; i = i + 1)
            case (pick(0, 15))
                0:       clock_bit(pick(0, 1), test_en ? DROP : RAISE);
                1:       idle_enable(!test_en);
                default: clock_bit(pick(0, 1), KEEP);
            endcase

        $display("controller bench: loads of codes 0 to 7: %0d %0d %0d %0d %0d %0d %0d %0d, frames cut short: %0d",
                 loads[0], loads[1], loads[2], loads[3], loads[4], loads[5], loads[6], loads[7], cut_frames);
        $display("vectors = %0d", vectors);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
