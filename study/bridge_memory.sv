`timescale 1ns/1ps
// Behavioural macro whose column COLUMN follows the classified behaviour of one bridge case. The
// table holds, for each role (0 the bridged cell at row ROW, 1 every other row of the column), each
// event (read, write 0, write 1, ce low, another row accessed while the bridged cell is idle, the
// bridged row accessed) and each state (0, 1, 2 for no state), three bits: the next state and the
// read output. Its last entry is the bridged cell's state at power-up. The other 15 columns are
// fault-free.
module bridge_memory #(
    parameter         TABLE_FILE = "",        // $readmemb file of 37 entries; empty for a fault-free column
    parameter integer ROW      = 15,
    parameter integer COLUMN   = 15,
    parameter real    T_ACCESS = 10.0    // ns, the low-voltage budget
) (
    input  logic        clk, ce, we, lv,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic [15:0] q
);
    localparam integer READ = 0, WRITE0 = 1, WRITE1 = 2, IDLE = 3, OTHER = 4, BRIDGED = 5;

    logic [15:0] mem [0:15];
    logic [1:0]  bit_state [0:15];   // column COLUMN, 2 for no state
    logic [2:0]  table_entry [0:36];

    function automatic logic [2:0] fault_free(input integer event_kind, input logic [1:0] state);
        case (event_kind)
            READ:    return {state, state == 2'd1};
            WRITE0:  return {2'd0, 1'b0};
            WRITE1:  return {2'd1, 1'b0};
            default: return {state, 1'b0};
        endcase
    endfunction

    function automatic logic [2:0] lookup(input integer row, input integer event_kind,
                                          input logic [1:0] state);
        return table_entry[((row == ROW ? 0 : 1) * 6 + event_kind) * 3 + state];
    endfunction

    initial begin
        for (int role = 0; role < 2; role++)
            for (int event_kind = 0; event_kind < 6; event_kind++)
                for (int state = 0; state < 3; state++)
                    table_entry[(role * 6 + event_kind) * 3 + state] = fault_free(event_kind, state);
        table_entry[36] = {ROW % 2 ? 2'd0 : 2'd1, 1'b0};
        if (TABLE_FILE != "")
            $readmemb(TABLE_FILE, table_entry);

        // power-up start of the study: the column holds the checkerboard
        for (int row = 0; row < 16; row++) begin
            mem[row]  = '0;
            bit_state[row] = row % 2 ? 2'd0 : 2'd1;
        end
        bit_state[ROW] = table_entry[36][2:1];
        q = '0;
    end

    logic [15:0] word;
    logic [2:0]  entry;

    always @(posedge clk) begin
        // cells not addressed
        for (int row = 0; row < 16; row++) begin
            if (!ce)
                entry = lookup(row, IDLE, bit_state[row]);
            else if (row != a)
                entry = lookup(row, a == ROW ? BRIDGED : OTHER, bit_state[row]);
            else
                entry = {bit_state[row], 1'b0};
            bit_state[row] <= entry[2:1];
        end

        // the addressed word
        if (ce && we) begin
            mem[a] <= d;
            entry = lookup(a, d[COLUMN] ? WRITE1 : WRITE0, bit_state[a]);
            bit_state[a] <= entry[2:1];
        end else if (ce) begin
            entry = lookup(a, READ, bit_state[a]);
            word = mem[a];
            word[COLUMN] = entry[0];
            bit_state[a] <= entry[2:1];
            q <= #(T_ACCESS) word;
        end
    end
endmodule
