// Cycle model of the wake-up sequencer for the testbench. It is written from
// the architecture's rules: the supplies' release and EN each pass two flops,
// the supply count then runs VIN_SETTLE cycles, and each state lasts the cycles
// that the rules give it. VOUT_OK is synchronised in two stages and must then
// stay high for VOK_CYCLES before the current limit is released.
`timescale 1ns / 1ps
`default_nettype none

module baulo_seq_model #(
    parameter int VIN_SETTLE      = 128,
    parameter int BIAS_CYCLES     = 8,
    parameter int VOK_CYCLES      = 2,
    parameter int SOFT_MIN_CYCLES = 48,
    parameter int RUN_CYCLES      = 4
) (
    input  wire       clk,
    input  wire       en,
    input  wire       vin_ok,
    input  wire       vout_ok,
    input  wire       vccd_ok,
    input  wire [1:0] sel,
    output logic      bias_en,
    output logic      amp_en,
    output logic      ilim_en,
    output logic [2:0] tap,
    output logic      pgood
);

    localparam int IDLE = 0, BIAS = 1, SOFT = 2, RUN = 3, GOOD = 4;
    localparam int SYNC_STAGES = 2;
    localparam int SATURATE = 1 << 20;

    int state = IDLE;
    int dwell = 0;
    int supply_edges = 0;
    int en_edges = 0;
    bit vout_first = 0;
    bit vout_synced = 0;
    int vout_run = 0;

    // State changes seen, from and to
    bit seen [5][5];

    function automatic bit supplies_good();
        return vccd_ok === 1'b1 && vin_ok === 1'b1;
    endfunction

    function automatic bit settled();
        return supply_edges >= SYNC_STAGES + VIN_SETTLE;
    endfunction

    task automatic enter(input int next);
        if (next != state)
            seen[state][next] = 1'b1;
        state = next;
        dwell = 0;
        bias_en = (state != IDLE);
        amp_en  = (state == SOFT || state == RUN || state == GOOD);
        ilim_en = (state == BIAS || state == SOFT);
        pgood   = (state == GOOD);
    endtask

    initial enter(IDLE);

    // Asynchronous clears
    always @(vccd_ok, vin_ok, en) begin
        if (!supplies_good()) begin
            supply_edges = 0;
            vout_first = 1'b0;
            vout_synced = 1'b0;
            vout_run = 0;
        end
        if (!supplies_good() || en !== 1'b1) begin
            en_edges = 0;
            enter(IDLE);
        end
    end

    // One clock edge
    always @(posedge clk) begin
        if (supplies_good()) begin
            bit enabled, steady, good;
            int next;
            enabled = (en === 1'b1) && en_edges >= SYNC_STAGES;
            steady  = vout_run >= VOK_CYCLES;
            good    = vout_synced;
            next    = state;

            case (state)
                IDLE: if (enabled && settled()) next = BIAS;
                BIAS: if (dwell + 1 == BIAS_CYCLES) next = SOFT;
                SOFT: if (steady && dwell + 1 >= SOFT_MIN_CYCLES) next = RUN;
                RUN:  if (!good) next = SOFT;
                      else if (dwell + 1 == RUN_CYCLES) next = GOOD;
                GOOD: if (!good) next = SOFT;
                default: next = IDLE;
            endcase
            if (en !== 1'b1)
                next = IDLE;

            vout_run    = good ? ((vout_run < SATURATE) ? vout_run + 1 : vout_run) : 0;
            vout_synced = vout_first;
            vout_first  = (vout_ok === 1'b1);
            if (supply_edges < SATURATE)
                supply_edges++;
            en_edges = (en === 1'b1) ? ((en_edges < SATURATE) ? en_edges + 1 : en_edges) : 0;

            if (next != state)
                enter(next);
            else if (dwell < SATURATE)
                dwell++;
        end
    end

    // Output setting: SEL 00 and 11 give 1.8 V, 01 gives 2.5 V, 10 gives 3.3 V
    always @* begin
        case (sel)
            2'b00, 2'b11: tap = 3'b001;
            2'b01:        tap = 3'b010;
            2'b10:        tap = 3'b100;
            default:      tap = 3'bxxx;
        endcase
    end

endmodule

`default_nettype wire
