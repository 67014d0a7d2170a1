module obeline_bist (
    input  logic        clk, rst_n,

    // chip side
    input  logic        ce, we, lv,
    input  logic [3:0]  a,
    input  logic [15:0] d,

    // self-test control and status
    input  logic        start,
    input  logic        lv_mode,
    input  logic [15:0] background,
    output logic        busy, done, fail,
    output logic [3:0]  fail_addr,
    output logic [2:0]  fail_element,

    // macro side
    output logic        macro_ce, macro_we, macro_lv,
    output logic [3:0]  macro_a,
    output logic [15:0] macro_d,
    input  logic [15:0] macro_q
);
    logic        test_ce, test_we, test_lv;
    logic [3:0]  test_a;
    logic [15:0] test_d;

    march_c controller (
        .clk, .rst_n, .start, .lv_mode, .background,
        .ce(test_ce), .we(test_we), .lv(test_lv), .a(test_a), .d(test_d),
        .q(macro_q),
        .busy, .done, .fail, .fail_addr, .fail_element
    );

    // test multiplexer
    assign macro_ce = busy ? test_ce : ce;
    assign macro_we = busy ? test_we : we;
    assign macro_lv = busy ? test_lv : lv;
    assign macro_a  = busy ? test_a  : a;
    assign macro_d  = busy ? test_d  : d;
endmodule
