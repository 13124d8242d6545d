// Reset test of baulo_seq: every output known after each power-up order and each asynchronous clear
`timescale 1ns / 1ps
`default_nettype none

// One sequencer from its unknown power-up state. POWER_UP picks the order in
// which the supply flags clear and then release it:
//   0  VIN_OK high, VCCD_OK low then rising, EN low; EN clears in every state
//   1  VCCD_OK high, VIN_OK low then rising, EN high; VIN_OK clears in every state
//   2  both low, both rising together, EN high; VCCD_OK clears in every state
//   3  both low, VCCD_OK rising first, clock stopped; every clear in every
//      state, each applied and released with the clock stopped
module baulo_seq_reset_case #(
    parameter int POWER_UP = 0
) (
    input  wire clk_free,
    output int  unknowns,
    output int  failures,
    output bit  done
);

    localparam real PERIOD = 1.0e9 / 300.0e3;
    localparam real SETTLE = 20.0;
    localparam int  VIN_SETTLE = 128;
    localparam int  PRINTED = 10;
    localparam logic [3:0] BIAS = 4'b1010, SOFT = 4'b1110, RUN = 4'b1100, GOOD = 4'b1101;
    localparam int  EN_CLEAR = 0, VIN_CLEAR = 1, VCCD_CLEAR = 2;

    logic       running;
    logic       en, vin_ok, vout_ok, vccd_ok;
    logic [1:0] sel;
    wire        clk = clk_free & running;
    wire        bias_en, amp_en, ilim_en, pgood;
    wire  [2:0] tap;
    bit         armed = 1'b0;

    baulo_seq dut (
        .clk(clk), .en(en), .vin_ok(vin_ok), .vout_ok(vout_ok), .vccd_ok(vccd_ok), .sel(sel),
        .bias_en(bias_en), .amp_en(amp_en), .ilim_en(ilim_en), .tap(tap), .pgood(pgood)
    );

    initial begin
        unknowns = 0;
        failures = 0;
        done = 1'b0;
    end

    // Checks
    task automatic known(input string where);
        logic [6:0] outputs;
        int count = 0;
        outputs = {bias_en, amp_en, ilim_en, pgood, tap};
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if ($isunknown(outputs[bit_index]))
                count++;
        if (count > 0 && unknowns < PRINTED)
            $display("UNKNOWN case %0d at %0.1f ns, %s: bias amp ilim pgood tap %b %b %b %b %b",
                     POWER_UP, $realtime, where, bias_en, amp_en, ilim_en, pgood, tap);
        unknowns += count;
    endtask

    task automatic cleared(input string where);
        known(where);
        if ({bias_en, amp_en, ilim_en, pgood} !== 4'b0000) begin
            failures++;
            if (failures <= PRINTED)
                $display("FAIL case %0d at %0.1f ns, %s: enables %b %b %b %b, expected all low",
                         POWER_UP, $realtime, where, bias_en, amp_en, ilim_en, pgood);
        end
    endtask

    // Every cycle once the first clear has been applied
    always @(negedge clk_free)
        if (armed)
            known("cycle");

    // Stimulus, a quarter period after a rising edge of the free clock
    task automatic cycles(input int count);
        repeat (count) @(posedge clk_free);
        #(PERIOD / 4);
    endtask

    // The gated clock may only start or stop while the free clock is low.
    task automatic set_clock(input logic level);
        @(negedge clk_free);
        #(PERIOD / 8);
        running = level;
        #(PERIOD / 8);
    endtask

    task automatic wait_for(input logic [3:0] enables, input string where);
        int edges = 0;
        while ({bias_en, amp_en, ilim_en, pgood} !== enables && edges < 4 * VIN_SETTLE) begin
            cycles(1);
            edges++;
        end
        if ({bias_en, amp_en, ilim_en, pgood} !== enables) begin
            failures++;
            if (failures <= PRINTED)
                $display("FAIL case %0d at %0.1f ns, %s: enables %b %b %b %b never reached %b",
                         POWER_UP, $realtime, where, bias_en, amp_en, ilim_en, pgood, enables);
        end
    endtask

    // Into a state from IDLE with the supplies counted and EN low
    task automatic reach(input int state);
        en = 1'b1;
        vout_ok = 1'b1;
        if (state >= 1) wait_for(BIAS, "to BIAS");
        if (state >= 2) wait_for(SOFT, "to SOFT");
        if (state >= 3) wait_for(RUN, "to RUN");
        if (state >= 4) wait_for(GOOD, "to GOOD");
    endtask

    task automatic clear(input int kind, input int state);
        string where;
        where = $sformatf("%s cleared in state %0d", (kind == EN_CLEAR) ? "EN" : (kind == VIN_CLEAR) ? "VIN_OK" : "VCCD_OK", state);
        case (kind)
            EN_CLEAR:   en = 1'b0;
            VIN_CLEAR:  vin_ok = 1'b0;
            VCCD_CLEAR: vccd_ok = 1'b0;
        endcase
        #(SETTLE);
        cleared(where);
        if (running) cycles(3); else #(3 * PERIOD);
        cleared(where);
        case (kind)
            EN_CLEAR:   en = 1'b1;
            VIN_CLEAR:  vin_ok = 1'b1;
            VCCD_CLEAR: vccd_ok = 1'b1;
        endcase
        vout_ok = 1'b0;
        #(SETTLE);
        cleared({where, ", released"});
    endtask

    task automatic clears_in_every_state(input int kind, input bit stop_clock);
        for (int state = 0; state <= 4; state++) begin
            reach(state);
            if (stop_clock) set_clock(1'b0);
            clear(kind, state);
            if (stop_clock) set_clock(1'b1);
            en = 1'b0;
            cycles(VIN_SETTLE + 4);
        end
    endtask

    initial begin
        running = (POWER_UP != 3);
        {en, vin_ok, vout_ok, vccd_ok, sel} = 'x;
        cycles(1);

        // Power-up clear and release
        sel = POWER_UP[1:0];
        vout_ok = 1'b0;
        case (POWER_UP)
            0: begin vin_ok = 1'b1; vccd_ok = 1'b0; en = 1'b0; end
            1: begin vin_ok = 1'b0; vccd_ok = 1'b1; en = 1'b1; end
            default: begin vin_ok = 1'b0; vccd_ok = 1'b0; en = (POWER_UP == 2); end
        endcase
        #(SETTLE);
        armed = 1'b1;
        cleared("power-up clear");
        cycles(3);
        case (POWER_UP)
            0: vccd_ok = 1'b1;
            1: vin_ok = 1'b1;
            2: {vin_ok, vccd_ok} = 2'b11;
            3: begin
                vccd_ok = 1'b1;
                #(SETTLE);
                cleared("VCCD_OK applied, no clock");
                cycles(3);
                vin_ok = 1'b1;
            end
        endcase
        #(SETTLE);
        cleared("supplies applied");
        if (POWER_UP == 3) begin
            cycles(3);
            cleared("supplies applied, no clock yet");
            set_clock(1'b1);
        end
        cycles(VIN_SETTLE + 4);
        en = 1'b0;
        #(SETTLE);
        cleared("settled, EN low");

        // Asynchronous clears
        case (POWER_UP)
            0: clears_in_every_state(EN_CLEAR, 1'b0);
            1: clears_in_every_state(VIN_CLEAR, 1'b0);
            2: clears_in_every_state(VCCD_CLEAR, 1'b0);
            3: for (int kind = EN_CLEAR; kind <= VCCD_CLEAR; kind++)
                   clears_in_every_state(kind, 1'b1);
        endcase
        done = 1'b1;
    end

endmodule

module baulo_seq_reset_tb;

    localparam real PERIOD = 1.0e9 / 300.0e3;
    localparam int  CASES = 4;

    logic clk_free = 1'b0;
    always #(PERIOD / 2) clk_free = ~clk_free;

    int unknowns [CASES];
    int failures [CASES];
    bit done [CASES];

    for (genvar i = 0; i < CASES; i++) begin : power_up
        baulo_seq_reset_case #(.POWER_UP(i)) test (
            .clk_free(clk_free), .unknowns(unknowns[i]), .failures(failures[i]), .done(done[i])
        );
    end

    // Time limit
    initial begin
        #(PERIOD * 20000);
        $display("error: the reset test ran past its time limit");
        $fatal(1);
    end

    initial begin
        int total_unknowns, total_failures;
        total_unknowns = 0;
        total_failures = 0;
        wait (done[0] && done[1] && done[2] && done[3]);
        for (int i = 0; i < CASES; i++) begin
            total_unknowns += unknowns[i];
            total_failures += failures[i];
        end
        $display("summary unknown_outputs %0d failures %0d", total_unknowns, total_failures);
        $finish;
    end

endmodule

`default_nettype wire
