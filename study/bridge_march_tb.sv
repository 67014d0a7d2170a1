`timescale 1ns/1ps
module bridge_march_tb #(
    parameter              TABLE_FILE = "",
    parameter logic [15:0] BACKGROUND = 16'h0000
);
    localparam integer MAX_CYCLES = 400;

    logic        clk = 0, rst_n = 0, start = 0;
    logic        ce, we, lv, busy, done, fail;
    logic [3:0]  a, fail_addr;
    logic [2:0]  fail_element;
    logic [15:0] d, q;

    // the study's clock, 50 MHz in low-voltage mode
    always #10 clk = ~clk;

    march_c controller (
        .clk, .rst_n, .start, .lv_mode(1'b1), .background(BACKGROUND),
        .ce, .we, .lv, .a, .d, .q, .busy, .done, .fail, .fail_addr, .fail_element
    );

    bridge_memory #(.TABLE_FILE(TABLE_FILE)) memory (.clk, .ce, .we, .lv, .a, .d, .q);

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1;
        @(negedge clk) start = 1;
        @(negedge clk) start = 0;
        for (int cycle = 0; cycle < MAX_CYCLES && !done; cycle++)
            @(negedge clk);
        if (done !== 1'b1 || ^{fail, fail_addr, fail_element} === 1'bx)
            $display("error: no verdict (done %b fail %b address %b element %b)", done, fail, fail_addr, fail_element);
        else
            $display("verdict: fail %0d address %0d element %0d", fail, fail_addr, fail_element);
        $finish;
    end
endmodule
