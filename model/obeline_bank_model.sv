`timescale 1ns/1ps
// The defaults make up the plan's budget at ss and the lowest supply of each mode (fast mode: clock to
// q 2.95 ns against 4.0 ns; low-voltage mode: 5.5 ns against 10 ns). T_CLK_WL, T_SAE_Q and the
// wordline-to-sae total (0.60 ns and 1.5 ns) are budget numbers. The replica's own defaults are
// estimates, the lead is left at zero, and T_DET_SAE holds whatever the replica leaves of the
// wordline-to-sae budget. A bench overrides every parameter with the figures of the block runs at
// its corner.
module obeline_bank_model #(
    // fast mode, lv low, at vdd
    parameter real    VSUP_FAST       = 1.62,   // V
    parameter real    T_CLK_WL_FAST   = 1.50,   // ns, clock buffer, dummy register, go, wlen, wordline driver
    parameter real    T_WL_RISE_FAST  = 0.10,   // ns, wordline from 50% to 90%, data and replica alike
    parameter real    T_RWL_LEAD_FAST = 0.0,    // ns, replica wordline ahead of the data wordline
    parameter real    C_BL_FAST       = 30.0,   // fF, a data bitline
    parameter real    C_RBL_FAST      = 70.0,   // fF, rbl with its two and a half bitlines of added load
    parameter real    I_CELL_FAST     = 100.0,  // uA, read current of a data cell
    parameter real    I_REP_FAST      = 100.0,  // uA, read current of a replica cell
    parameter real    DV_DET_FAST     = 0.8,    // V, fall of rbl at the detector's trip
    parameter real    T_DET_FAST      = 0.05,   // ns, detector trip to its output at 50%
    parameter real    T_DET_SAE_FAST  = 0.36,   // ns, detector output to sae through the nand2 and the driver
    parameter real    T_SAE_Q_FAST    = 0.85,   // ns, sense amplifier, output latch and driver into 10 fF
    parameter integer K_FAST          = 4,      // replica cells on rbl, rwla and rwlb

    // low-voltage mode, lv high, at vlv
    parameter real    VSUP_LV         = 1.45,
    parameter real    T_CLK_WL_LV     = 2.25,
    parameter real    T_WL_RISE_LV    = 0.15,
    parameter real    T_RWL_LEAD_LV   = 0.0,
    parameter real    C_BL_LV         = 30.0,
    parameter real    C_RBL_LV        = 70.0,
    parameter real    I_CELL_LV       = 60.0,
    parameter real    I_REP_LV        = 60.0,
    parameter real    DV_DET_LV       = 0.72,
    parameter real    T_DET_LV        = 0.075,
    parameter real    T_DET_SAE_LV    = 0.93,
    parameter real    T_SAE_Q_LV      = 1.75,
    parameter integer K_LV            = 2       // rwla alone
) (
    input  logic        clk, ce, we, lv,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic [15:0] q
);
    logic [15:0] mem [0:15];

    // replica wordline at 50% to the detector output at 50%; the cells reach their full current
    // half a wordline rise after its midpoint
    localparam real T_RBL_FAST = T_WL_RISE_FAST / 2 + C_RBL_FAST * DV_DET_FAST / (K_FAST * I_REP_FAST) + T_DET_FAST;
    localparam real T_RBL_LV   = T_WL_RISE_LV / 2 + C_RBL_LV * DV_DET_LV / (K_LV * I_REP_LV) + T_DET_LV;

    // data wordline to sense enable
    localparam real T_WL_SAE_FAST = T_RBL_FAST - T_RWL_LEAD_FAST + T_DET_SAE_FAST;
    localparam real T_WL_SAE_LV   = T_RBL_LV - T_RWL_LEAD_LV + T_DET_SAE_LV;

    // far bitline differential at sense enable, at most the supply
    localparam real DV_FAST = I_CELL_FAST * (T_WL_SAE_FAST - T_WL_RISE_FAST / 2) / C_BL_FAST;
    localparam real DV_LV   = I_CELL_LV * (T_WL_SAE_LV - T_WL_RISE_LV / 2) / C_BL_LV;
    localparam real DV_SAE_FAST = DV_FAST > VSUP_FAST ? VSUP_FAST : DV_FAST;
    localparam real DV_SAE_LV   = DV_LV > VSUP_LV ? VSUP_LV : DV_LV;

    // clock to q
    localparam real T_ACCESS_FAST = T_CLK_WL_FAST + T_WL_SAE_FAST + T_SAE_Q_FAST;
    localparam real T_ACCESS_LV   = T_CLK_WL_LV + T_WL_SAE_LV + T_SAE_Q_LV;

    real t_wl_sae_fast = T_WL_SAE_FAST;
    real t_wl_sae_lv   = T_WL_SAE_LV;
    real dv_fast_pct   = 100.0 * DV_SAE_FAST / VSUP_FAST;
    real dv_lv_pct     = 100.0 * DV_SAE_LV / VSUP_LV;

    initial q = '0;

    always @(posedge clk)
        if (ce && we)
            mem[a] <= d;
        else if (ce && lv)
            q <= #(T_ACCESS_LV) mem[a];
        else if (ce)
            q <= #(T_ACCESS_FAST) mem[a];
endmodule
