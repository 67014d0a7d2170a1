`timescale 1ns/1ps
module obeline_bank_model_tb #(
    parameter real    VSUP_FAST = 1.62, T_CLK_WL_FAST = 1.50, T_WL_RISE_FAST = 0.10,
    parameter real    T_RWL_LEAD_FAST = 0.0, C_BL_FAST = 30.0, C_RBL_FAST = 70.0,
    parameter real    I_CELL_FAST = 100.0, I_REP_FAST = 100.0, DV_DET_FAST = 0.8,
    parameter real    T_DET_FAST = 0.05, T_DET_SAE_FAST = 0.36, T_SAE_Q_FAST = 0.85,
    parameter integer K_FAST = 4,
    parameter real    VSUP_LV = 1.45, T_CLK_WL_LV = 2.25, T_WL_RISE_LV = 0.15,
    parameter real    T_RWL_LEAD_LV = 0.0, C_BL_LV = 30.0, C_RBL_LV = 70.0,
    parameter real    I_CELL_LV = 60.0, I_REP_LV = 60.0, DV_DET_LV = 0.72,
    parameter real    T_DET_LV = 0.075, T_DET_SAE_LV = 0.93, T_SAE_Q_LV = 1.75,
    parameter integer K_LV = 2
);
    logic clk = 0, ce = 0, we = 0, lv = 0;
    logic [3:0] a = 0;
    logic [15:0] d = 0;
    logic [15:0] q;

    obeline_bank_model #(
        .VSUP_FAST(VSUP_FAST), .T_CLK_WL_FAST(T_CLK_WL_FAST), .T_WL_RISE_FAST(T_WL_RISE_FAST),
        .T_RWL_LEAD_FAST(T_RWL_LEAD_FAST), .C_BL_FAST(C_BL_FAST), .C_RBL_FAST(C_RBL_FAST),
        .I_CELL_FAST(I_CELL_FAST), .I_REP_FAST(I_REP_FAST), .DV_DET_FAST(DV_DET_FAST),
        .T_DET_FAST(T_DET_FAST), .T_DET_SAE_FAST(T_DET_SAE_FAST), .T_SAE_Q_FAST(T_SAE_Q_FAST),
        .K_FAST(K_FAST),
        .VSUP_LV(VSUP_LV), .T_CLK_WL_LV(T_CLK_WL_LV), .T_WL_RISE_LV(T_WL_RISE_LV),
        .T_RWL_LEAD_LV(T_RWL_LEAD_LV), .C_BL_LV(C_BL_LV), .C_RBL_LV(C_RBL_LV),
        .I_CELL_LV(I_CELL_LV), .I_REP_LV(I_REP_LV), .DV_DET_LV(DV_DET_LV),
        .T_DET_LV(T_DET_LV), .T_DET_SAE_LV(T_DET_SAE_LV), .T_SAE_Q_LV(T_SAE_Q_LV),
        .K_LV(K_LV)
    ) dut (.*);

    localparam logic [15:0] WORD15 = 16'h5555;
    localparam logic [15:0] WORD14 = 16'haaaa;

    real period, edge_time, worst_fast, worst_lv;
    integer errors;

    task automatic cycle;
        #(period / 2) clk = 1;
        edge_time = $realtime;
        #(period / 2) clk = 0;
    endtask

    // a read of the word that q does not hold, timed from its edge to the last q bit that moves
    task automatic timed_read(input logic [3:0] word, input logic [15:0] expected, output real access);
        real last;
        ce = 1; we = 0; a = word;
        #(period / 2) clk = 1;
        edge_time = $realtime;
        last = -1.0;
        fork
            begin : watch
                forever @(q) last = $realtime - edge_time;
            end
            begin
                #(period / 2) clk = 0;
                #(period / 2 - 0.001);
                disable watch;
            end
        join
        if (q !== expected) errors = errors + 1;
        access = last;
        #0.001;
    endtask

    task automatic read_pair(output real worst);
        real access;
        worst = 0.0;
        repeat (2) begin
            timed_read(4'd14, WORD14, access);
            if (access < 0) errors = errors + 1;
            if (access > worst) worst = access;
            timed_read(4'd15, WORD15, access);
            if (access < 0) errors = errors + 1;
            if (access > worst) worst = access;
        end
    endtask

    initial begin
        errors = 0;
        period = 10.0;

        // fast mode: two idle edges, words 15 and 14 written, then alternating reads
        repeat (2) cycle();
        ce = 1; we = 1; a = 4'd15; d = WORD15;
        cycle();
        a = 4'd14; d = WORD14;
        cycle();
        timed_read(4'd15, WORD15, worst_fast);
        read_pair(worst_fast);

        // low-voltage mode, entered with ce low for a whole cycle
        ce = 0; we = 0;
        cycle();
        lv = 1; period = 20.0;
        cycle();
        timed_read(4'd15, WORD15, worst_lv);
        read_pair(worst_lv);
        ce = 0;
        cycle();

        $display("t_model_fast_ns = %.4f", worst_fast);
        $display("t_model_lv_ns = %.4f", worst_lv);
        $display("t_wl_sae_fast_ns = %.4f", dut.t_wl_sae_fast);
        $display("t_wl_sae_lv_ns = %.4f", dut.t_wl_sae_lv);
        $display("dv_model_fast_pct = %.4f", dut.dv_fast_pct);
        $display("dv_model_lv_pct = %.4f", dut.dv_lv_pct);
        $display("model_errors = %0d", errors);
        $finish;
    end
endmodule
