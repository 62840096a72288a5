// ----------------------------------------------------------------------------
// tb_reset.sv   reset test of the conversion control
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;

    logic        clk = 1'b0, rst_n, en = 1'b0, range = 1'b0, cont = 1'b0;
    logic [15:1] q = '0;
    logic [3:0]  code;
    logic        range_q, valid, busy, wake, fine, strobe;
    int          unknown = 0;
    int          samples = 0;

    ctrl dut (.clk, .rst_n, .en, .range, .cont, .q, .code, .range_q, .valid, .busy, .wake, .fine, .strobe);

    always #500 clk = ~clk;

    task automatic sample(input string when);
        logic [9:0] outputs;
        outputs = {code, range_q, valid, busy, wake, fine, strobe};
        samples++;
        if ($isunknown(outputs)) begin
            unknown++;
            $display("UNKNOWN %0t (%s): code=%b range_q=%b valid=%b busy=%b wake=%b fine=%b strobe=%b",
                     $time, when, code, range_q, valid, busy, wake, fine, strobe);
        end
    endtask

    initial begin
        // rst_n is unknown at power-up, like the pin, until the bench asserts it
        #0.5 rst_n = 1'b0;
        #10;
        sample("power-up in reset");
        repeat (3) begin
            @(posedge clk); #10; sample("reset, after an edge");
            @(negedge clk); #10; sample("reset, after a falling edge");
            en = ~en; range = ~range; cont = ~cont; q = ~q;
        end

        // released, idle
        en = 1'b0; range = 1'b0; cont = 1'b0; q = '0;
        @(negedge clk); rst_n = 1'b1;
        repeat (6) begin
            @(posedge clk); #10; sample("released");
            @(negedge clk); #10; sample("released, low half");
        end

        // reasserted in the middle of a conversion
        en = 1'b1;
        repeat (5) @(posedge clk);
        #300 rst_n = 1'b0;
        #1 sample("reasserted during a conversion");
        repeat (3) begin
            @(posedge clk); #10; sample("reasserted, after an edge");
        end

        // released with cont high, reasserted in continuous conversion
        cont = 1'b1;
        @(negedge clk); rst_n = 1'b1;
        repeat (12) begin
            @(posedge clk); #10; sample("released in cont");
            @(negedge clk); #10; sample("released in cont, low half");
        end
        #300 rst_n = 1'b0;
        #1 sample("reasserted in cont");
        @(posedge clk); #10; sample("reasserted in cont, after an edge");

        $display("reset samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
