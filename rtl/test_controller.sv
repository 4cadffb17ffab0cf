// test-mode controller

`timescale 1ns / 1ps

module test_controller (
    input  logic test_en,
    input  logic test_clk,
    input  logic test_data,
    output logic sel_div,
    output logic sel_mod,
    output logic mod_force
);

    logic [2:0] shift;
    logic [1:0] count;
    logic [2:0] code;
    logic       clk;

    // Buffer the pad clock once, because its 10 ns edge reaches flip-flops whose thresholds differ by
    // mismatch. Unbuffered, the counter switched before the control register had sampled its input.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__clkbuf_1 clock_buffer (.A(test_clk), .X(clk));
`else
    assign clk = test_clk;
`endif

    assign code = {shift[1:0], test_data};

    // shift in MSB first, frame of three clocks
    always_ff @(posedge clk or negedge test_en) begin
        if (!test_en) begin
            shift <= 3'b000;
            count <= 2'd0;
        end else begin
            shift <= code;
            count <= (count == 2'd2) ? 2'd0 : count + 2'd1;
        end
    end

    // control register holds the decoded selection, so the outputs come straight from flip-flops
    // and the pin never shows a half-shifted code
    always_ff @(posedge clk or negedge test_en) begin
        if (!test_en) begin
            sel_div   <= 1'b0;
            sel_mod   <= 1'b0;
            mod_force <= 1'b0;
        end else if (count == 2'd2) begin
            sel_div   <= (code[2:1] == 2'b01);
            sel_mod   <= (code[2:1] == 2'b10);
            mod_force <= code[0];
        end
    end

endmodule
