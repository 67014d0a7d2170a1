module march_c (
    input  logic        clk, rst_n,
    input  logic        start,
    input  logic        lv_mode,
    input  logic [15:0] background,
    output logic        ce, we, lv,
    output logic [3:0]  a,
    output logic [15:0] d,
    input  logic [15:0] q,
    output logic        busy, done, fail,
    output logic [3:0]  fail_addr,
    output logic [2:0]  fail_element
);
    typedef enum logic [1:0] {IDLE, SETTLE, RUN, LAST} state_t;

    state_t      state;
    logic [2:0]  element;
    logic [3:0]  address;
    logic        second;
    logic        lv_test;
    logic [15:0] pattern;

    logic        check;
    logic [3:0]  check_addr;
    logic [2:0]  check_element;

    // element decode
    logic has_read, has_write, descending, write_inverse;
    logic reading, word_done, element_done, next_descending;

    assign has_read        = element != 3'd0;
    assign has_write       = element != 3'd5;
    assign descending      = element >= 3'd3;
    assign next_descending = element >= 3'd2;
    assign write_inverse   = element == 3'd1 || element == 3'd3;

    assign reading      = has_read && !second;
    assign word_done    = !(has_read && has_write) || second;
    assign element_done = word_done && (descending ? address == 4'd0 : address == 4'd15);

    // macro side
    logic run;
    assign run  = state == RUN;
    assign busy = state != IDLE;
    assign ce   = run;
    assign we   = run && !reading;
    assign lv   = busy && lv_test;
    assign a    = run ? address : 4'd0;
    assign d    = we ? (write_inverse ? ~pattern : pattern) : 16'd0;

    // sequencer
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state   <= IDLE;
            element <= 3'd0;
            address <= 4'd0;
            second  <= 1'b0;
            lv_test <= 1'b0;
            pattern <= 16'd0;
        end else begin
            case (state)
                IDLE:
                    if (start) begin
                        state   <= SETTLE;
                        element <= 3'd0;
                        address <= 4'd0;
                        second  <= 1'b0;
                        lv_test <= lv_mode;
                        pattern <= background;
                    end
                // lv has just taken lv_mode, and the macro needs a whole cycle with ce low after that
                SETTLE:
                    state <= RUN;
                RUN:
                    if (!word_done)
                        second <= 1'b1;
                    else begin
                        second <= 1'b0;
                        if (element_done) begin
                            if (element == 3'd5)
                                state <= LAST;
                            else begin
                                element <= element + 3'd1;
                                address <= next_descending ? 4'd15 : 4'd0;
                            end
                        end else
                            address <= descending ? address - 4'd1 : address + 4'd1;
                    end
                LAST:
                    state <= IDLE;
                default:
                    state <= IDLE;
            endcase
        end

    // read check, one cycle behind the read
    logic [15:0] expected;
    logic        mismatch;

    assign expected = (check_element == 3'd2 || check_element == 3'd4) ? ~pattern : pattern;
    assign mismatch = check && q != expected;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            check         <= 1'b0;
            check_addr    <= 4'd0;
            check_element <= 3'd0;
        end else begin
            check         <= run && reading;
            check_addr    <= address;
            check_element <= element;
        end

    // status
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            done         <= 1'b0;
            fail         <= 1'b0;
            fail_addr    <= 4'd0;
            fail_element <= 3'd0;
        end else if (state == IDLE && start) begin
            done         <= 1'b0;
            fail         <= 1'b0;
            fail_addr    <= 4'd0;
            fail_element <= 3'd0;
        end else begin
            if (state == LAST)
                done <= 1'b1;
            if (mismatch && !fail) begin
                fail         <= 1'b1;
                fail_addr    <= check_addr;
                fail_element <= check_element;
            end
        end
endmodule
