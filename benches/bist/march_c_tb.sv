`timescale 1ns/1ps
module march_c_tb;
    localparam int MARCH_CYCLES = 162;
    localparam int MARCH_ACCESSES = 160;

    // The model's defaults give 2.95 ns fast and 5.5 ns low-voltage. Its last stage is stretched
    // so that q arrives at the budgets, 4.0 ns and 10 ns, the latest that the controller must take.
    localparam real ACCESS_FAST = 4.0, ACCESS_LV = 10.0;
    localparam real SAE_Q_FAST = 0.85 + (ACCESS_FAST - 2.95);
    localparam real SAE_Q_LV = 1.75 + (ACCESS_LV - 5.5);

    typedef enum int {NONE, STUCK, RISE_BLOCKED, FALL_BLOCKED, COUPLING, READ_FLIP, READ_FLIP_LATE} fault_t;

    int failures = 0;
    int x_outputs = 0;

    logic clk = 1'b0;
    real half_period = 5.0;
    always #(half_period) clk = ~clk;

    // macro with its self-test
    logic        rst_n = 1'bx;
    logic        ce = 1'b0, we = 1'b0, lv = 1'b0;
    logic [3:0]  a = 4'd0;
    logic [15:0] d = 16'd0;
    logic        start = 1'b0, lv_mode = 1'b0;
    logic [15:0] background = 16'd0;
    logic        busy, done, fail;
    logic [3:0]  fail_addr;
    logic [2:0]  fail_element;
    logic        macro_ce, macro_we, macro_lv;
    logic [3:0]  macro_a;
    logic [15:0] macro_d, macro_q;

    obeline_bist dut (
        .clk, .rst_n, .ce, .we, .lv, .a, .d,
        .start, .lv_mode, .background, .busy, .done, .fail, .fail_addr, .fail_element,
        .macro_ce, .macro_we, .macro_lv, .macro_a, .macro_d, .macro_q
    );

    obeline_bank_model #(
        .T_SAE_Q_FAST(SAE_Q_FAST), .T_SAE_Q_LV(SAE_Q_LV)
    ) memory (
        .clk, .ce(macro_ce), .we(macro_we), .lv(macro_lv), .a(macro_a), .d(macro_d), .q(macro_q)
    );

    // clock to q of every read that changes q
    realtime read_edge = 0.0;
    real     access_fast = 0.0, access_lv = 0.0;
    logic    read_lv = 1'b0;

    always @(posedge clk)
        if (macro_ce && !macro_we) begin
            read_edge = $realtime;
            read_lv = macro_lv;
        end

    always @(macro_q)
        if (read_edge > 0.0) begin
            if (read_lv && $realtime - read_edge > access_lv) access_lv = $realtime - read_edge;
            if (!read_lv && $realtime - read_edge > access_fast) access_fast = $realtime - read_edge;
        end

    // a second controller for the reset test, with every input but start left unknown
    logic        spare_rst_n = 1'bx;
    logic        spare_start = 1'b0;
    logic        spare_ce, spare_we, spare_lv, spare_busy, spare_done, spare_fail;
    logic [3:0]  spare_a, spare_fail_addr;
    logic [15:0] spare_d;
    logic [2:0]  spare_fail_element;

    march_c spare (
        .clk, .rst_n(spare_rst_n), .start(spare_start), .lv_mode(1'bx), .background(16'hxxxx),
        .ce(spare_ce), .we(spare_we), .lv(spare_lv), .a(spare_a), .d(spare_d), .q(16'hxxxx),
        .busy(spare_busy), .done(spare_done), .fail(spare_fail),
        .fail_addr(spare_fail_addr), .fail_element(spare_fail_element)
    );

    // outputs seen unknown, each counted once
    bit unknown [0:19];

    task automatic check_known(input string when, input int index, input string name, input logic [15:0] value);
        if ($isunknown(value)) begin
            if (!unknown[index]) x_outputs++;
            unknown[index] = 1;
            $display("reset: %s is unknown %s (%b)", name, when, value);
        end else if (value != 0) begin
            failures++;
            $display("reset: %s is %h %s, not 0", name, value, when);
        end
    endtask

    task automatic check_spare(input string when);
        check_known(when, 0, "march_c ce", spare_ce);
        check_known(when, 1, "march_c we", spare_we);
        check_known(when, 2, "march_c lv", spare_lv);
        check_known(when, 3, "march_c a", spare_a);
        check_known(when, 4, "march_c d", spare_d);
        check_known(when, 5, "march_c busy", spare_busy);
        check_known(when, 6, "march_c done", spare_done);
        check_known(when, 7, "march_c fail", spare_fail);
        check_known(when, 8, "march_c fail_addr", spare_fail_addr);
        check_known(when, 9, "march_c fail_element", spare_fail_element);
    endtask

    // the multiplexer passes the chip's inputs, which are 0 here
    task automatic check_top(input string when);
        check_known(when, 10, "obeline_bist macro_ce", macro_ce);
        check_known(when, 11, "obeline_bist macro_we", macro_we);
        check_known(when, 12, "obeline_bist macro_lv", macro_lv);
        check_known(when, 13, "obeline_bist macro_a", macro_a);
        check_known(when, 14, "obeline_bist macro_d", macro_d);
        check_known(when, 15, "obeline_bist busy", busy);
        check_known(when, 16, "obeline_bist done", done);
        check_known(when, 17, "obeline_bist fail", fail);
        check_known(when, 18, "obeline_bist fail_addr", fail_addr);
        check_known(when, 19, "obeline_bist fail_element", fail_element);
    endtask

    // fault injection into the model's array, between clock edges
    fault_t fault = NONE;
    int     victim_word, victim_bit, aggressor_word, aggressor_bit;
    logic   fault_value;
    logic   victim_last, aggressor_last;
    logic   flip_pending = 1'b0;

    always @(posedge clk)
        flip_pending <= fault == READ_FLIP_LATE && macro_ce && !macro_we && macro_a == victim_word;

    logic stored;

    always @(negedge clk) begin
        case (fault)
            STUCK:
                memory.mem[victim_word][victim_bit] = fault_value;
            RISE_BLOCKED, FALL_BLOCKED: begin
                stored = memory.mem[victim_word][victim_bit];
                if (fault == RISE_BLOCKED && victim_last === 1'b0 && stored === 1'b1) stored = 1'b0;
                if (fault == FALL_BLOCKED && victim_last === 1'b1 && stored === 1'b0) stored = 1'b1;
                memory.mem[victim_word][victim_bit] = stored;
                victim_last = stored;
            end
            COUPLING: begin
                stored = memory.mem[aggressor_word][aggressor_bit];
                if (aggressor_last === 1'b0 && stored === 1'b1)
                    memory.mem[victim_word][victim_bit] = fault_value;
                aggressor_last = stored;
            end
            READ_FLIP:
                // the coming edge reads the flipped stored and leaves it flipped
                if (macro_ce && !macro_we && macro_a == victim_word)
                    memory.mem[victim_word][victim_bit] = ~memory.mem[victim_word][victim_bit];
            READ_FLIP_LATE:
                // the read just made returned the right value, and the stored flips after it
                if (flip_pending)
                    memory.mem[victim_word][victim_bit] = ~memory.mem[victim_word][victim_bit];
            default: ;
        endcase
    end

    // expected operations of March C-
    logic [20:0] expected_ops [$];
    int          access_errors;
    bit          watching = 0;
    logic        test_lv;

    task automatic plan_march(input logic [15:0] pattern);
        expected_ops.delete();
        for (int element = 0; element < 6; element++)
            for (int step = 0; step < 16; step++) begin
                logic [3:0] word;
                logic [15:0] zero, one;
                word = element >= 3 ? 4'(15 - step) : 4'(step);
                zero = pattern;
                one = ~pattern;
                case (element)
                    0: expected_ops.push_back({1'b1, word, zero});
                    1: begin expected_ops.push_back({1'b0, word, 16'd0}); expected_ops.push_back({1'b1, word, one}); end
                    2: begin expected_ops.push_back({1'b0, word, 16'd0}); expected_ops.push_back({1'b1, word, zero}); end
                    3: begin expected_ops.push_back({1'b0, word, 16'd0}); expected_ops.push_back({1'b1, word, one}); end
                    4: begin expected_ops.push_back({1'b0, word, 16'd0}); expected_ops.push_back({1'b1, word, zero}); end
                    5: expected_ops.push_back({1'b0, word, 16'd0});
                endcase
            end
    endtask

    // every access that reaches the macro during a test
    logic [20:0] want;

    always @(posedge clk)
        if (watching && macro_ce) begin
            if (expected_ops.size() == 0) begin
                access_errors++;
                $display("access %0d: no more accesses expected", MARCH_ACCESSES);
            end else begin
                want = expected_ops.pop_front();
                if (macro_we !== want[20] || macro_a !== want[19:16] || (want[20] && macro_d !== want[15:0])
                        || macro_lv !== test_lv) begin
                    access_errors++;
                    if (access_errors <= 4) $display("access %0d: we %b a %0d d %h lv %b, expected we %b a %0d d %h lv %b",
                             MARCH_ACCESSES - expected_ops.size() - 1, macro_we, macro_a, macro_d, macro_lv,
                             want[20], want[19:16], want[15:0], test_lv);
                end
            end
        end

    task automatic march(input string name, input logic [15:0] pattern, input logic low_voltage,
                         input logic want_fail, input logic [3:0] want_addr, input logic [2:0] want_element);
        int cycles;
        logic fail_at_done;

        victim_last = memory.mem[victim_word][victim_bit];
        aggressor_last = memory.mem[aggressor_word][aggressor_bit];
        plan_march(pattern);
        access_errors = 0;

        @(negedge clk);
        background = pattern;
        lv_mode = low_voltage;
        test_lv = low_voltage;
        start = 1'b1;
        watching = 1;
        @(posedge clk);
        #1;
        start = 1'b0;
        background = ~pattern;
        lv_mode = ~low_voltage;
        if (done !== 1'b0 || fail !== 1'b0 || busy !== 1'b1) begin
            failures++;
            $display("%s: after start busy %b done %b fail %b", name, busy, done, fail);
        end

        cycles = 0;
        while (done !== 1'b1 && cycles < 2 * MARCH_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        watching = 0;

        if (cycles != MARCH_CYCLES) begin
            failures++;
            $display("%s: done after %0d cycles, expected %0d", name, cycles, MARCH_CYCLES);
        end
        if (busy !== 1'b0) begin
            failures++;
            $display("%s: busy %b with done", name, busy);
        end
        if (access_errors != 0 || expected_ops.size() != 0) begin
            failures++;
            $display("%s: %0d accesses wrong, %0d missing", name, access_errors, expected_ops.size());
        end
        fail_at_done = fail;
        if (fail !== want_fail) begin
            failures++;
            $display("%s: fail %b, expected %b", name, fail, want_fail);
        end else if (want_fail && (fail_addr !== want_addr || fail_element !== want_element)) begin
            failures++;
            $display("%s: failed at word %0d in element %0d, expected word %0d in element %0d",
                     name, fail_addr, fail_element, want_addr, want_element);
        end

        repeat (3) @(posedge clk);
        #1;
        if (done !== 1'b1 || fail !== fail_at_done || busy !== 1'b0) begin
            failures++;
            $display("%s: status did not hold (done %b fail %b busy %b)", name, done, fail, busy);
        end
        $display("%s: done after %0d cycles, fail %b, word %0d, element %0d",
                 name, cycles, fail, fail_addr, fail_element);
    endtask

    task automatic set_fault(input fault_t kind, input int word, input int bit_index, input logic value = 1'b0,
                             input int from_word = 0, input int from_bit = 0);
        fault = kind;
        victim_word = word;
        victim_bit = bit_index;
        fault_value = value;
        aggressor_word = from_word;
        aggressor_bit = from_bit;
    endtask

    initial begin
        // reset test: unknown inputs, reset held with the clock running, then released
        #1;
        rst_n = 1'b0;
        spare_rst_n = 1'b0;
        #1;
        check_spare("in reset before any edge");
        check_top("in reset before any edge");
        repeat (3) @(posedge clk);
        #1;
        check_spare("in reset with the clock running");
        check_top("in reset with the clock running");
        @(negedge clk);
        spare_rst_n = 1'b1;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check_spare("after reset");
        check_top("after reset");

        // functional path while idle
        @(negedge clk);
        {ce, we, lv, a, d} = {1'b1, 1'b0, 1'b1, 4'd9, 16'hc3a5};
        #1;
        if ({macro_ce, macro_we, macro_lv, macro_a, macro_d} !== {1'b1, 1'b0, 1'b1, 4'd9, 16'hc3a5}) begin
            failures++;
            $display("idle: the macro does not see the chip's inputs");
        end
        {ce, we, lv, a, d} = '0;

        // fast mode, 100 MHz
        set_fault(NONE, 0, 0);
        march("fault-free, background 0000", 16'h0000, 1'b0, 1'b0, 4'd0, 3'd0);
        march("fault-free, background 5a3c", 16'h5a3c, 1'b0, 1'b0, 4'd0, 3'd0);

        set_fault(STUCK, 5, 3, 1'b1);
        march("word 5 bit 3 stuck at 1", 16'h0000, 1'b0, 1'b1, 4'd5, 3'd1);
        set_fault(STUCK, 5, 3, 1'b0);
        march("word 5 bit 3 stuck at 0", 16'h0000, 1'b0, 1'b1, 4'd5, 3'd2);
        set_fault(STUCK, 0, 15, 1'b0);
        march("word 0 bit 15 stuck at 0, background ffff", 16'hffff, 1'b0, 1'b1, 4'd0, 3'd1);

        set_fault(NONE, 0, 0);
        march("fault-free after a failing run", 16'hffff, 1'b0, 1'b0, 4'd0, 3'd0);

        set_fault(RISE_BLOCKED, 10, 7);
        march("word 10 bit 7 cannot rise", 16'h0000, 1'b0, 1'b1, 4'd10, 3'd2);
        // the cell holds 0 from the run before, so element 0 already fails to write it
        march("word 10 bit 7 cannot rise, background ffff", 16'hffff, 1'b0, 1'b1, 4'd10, 3'd1);
        set_fault(FALL_BLOCKED, 10, 7);
        march("word 10 bit 7 cannot fall", 16'h0000, 1'b0, 1'b1, 4'd10, 3'd3);

        set_fault(COUPLING, 9, 0, 1'b0, 3, 0);
        march("word 3 bit 0 rising clears word 9 bit 0", 16'h0000, 1'b0, 1'b1, 4'd9, 3'd4);
        set_fault(COUPLING, 4, 6, 1'b1, 12, 6);
        march("word 12 bit 6 rising sets word 4 bit 6", 16'h0000, 1'b0, 1'b1, 4'd4, 3'd3);
        set_fault(COUPLING, 13, 2, 1'b1, 7, 11);
        march("word 7 bit 11 rising sets word 13 bit 2", 16'h0000, 1'b0, 1'b1, 4'd13, 3'd1);

        set_fault(READ_FLIP, 14, 11);
        march("read of word 14 flips bit 11", 16'h0000, 1'b0, 1'b1, 4'd14, 3'd1);

        // A stored that flips after a correct read is rewritten by the next operation or, in the
        // last element, never read again, so March C- must let it pass.
        set_fault(READ_FLIP_LATE, 14, 11);
        march("read of word 14 flips bit 11 after returning it", 16'h0000, 1'b0, 1'b0, 4'd0, 3'd0);

        // low-voltage mode, 50 MHz
        set_fault(NONE, 0, 0);
        @(negedge clk);
        half_period = 10.0;
        march("low-voltage, fault-free, background a5a5", 16'ha5a5, 1'b1, 1'b0, 4'd0, 3'd0);
        set_fault(STUCK, 15, 0, 1'b0);
        march("low-voltage, word 15 bit 0 stuck at 0", 16'ha5a5, 1'b1, 1'b1, 4'd15, 3'd1);

        $display("model access: %.3f ns fast, %.3f ns low-voltage", access_fast, access_lv);
        if (access_fast < ACCESS_FAST - 0.01 || access_fast > ACCESS_FAST + 0.01
                || access_lv < ACCESS_LV - 0.01 || access_lv > ACCESS_LV + 0.01) begin
            failures++;
            $display("model access is not at the budgets of %.1f and %.1f ns", ACCESS_FAST, ACCESS_LV);
        end

        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end
endmodule
