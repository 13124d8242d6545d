// Self-checking testbench of baulo_seq against the cycle model in baulo_seq_model.sv
`timescale 1ns / 1ps
`default_nettype none

module baulo_seq_tb #(
    parameter int VIN_SETTLE      = 128,
    parameter int BIAS_CYCLES     = 8,
    parameter int VOK_CYCLES      = 2,
    parameter int SOFT_MIN_CYCLES = 48,
    parameter int RUN_CYCLES      = 4,
    parameter int RANDOM_CYCLES   = 50000,
    parameter int SEED            = 1
);

    localparam real PERIOD = 1.0e9 / 300.0e3;
    // Outputs are read this long after an input change, well before the next edge.
    localparam real SETTLE = 20.0;
    localparam int  IDLE = 0, BIAS = 1, SOFT = 2, RUN = 3, GOOD = 4;
    localparam int  PRINTED_FAILURES = 20;

    // Edges from an input change to the output change that it causes
    localparam int SYNC_STAGES = 2;
    localparam int WAKE_EDGES  = SYNC_STAGES + VIN_SETTLE + 1;
    localparam int EN_EDGES    = SYNC_STAGES + 1;
    localparam int LOSS_EDGES  = SYNC_STAGES + 1;
    localparam int STEADY_EDGES = SYNC_STAGES + VOK_CYCLES + 1;

    logic       clk = 1'b0;
    logic       en, vin_ok, vout_ok, vccd_ok;
    logic [1:0] sel;
    wire        bias_en, amp_en, ilim_en, pgood;
    wire  [2:0] tap;

    // Design and model
`ifdef NETLIST
    baulo_seq dut (
        .clk(clk), .en(en), .vin_ok(vin_ok), .vout_ok(vout_ok), .vccd_ok(vccd_ok), .sel(sel),
        .bias_en(bias_en), .amp_en(amp_en), .ilim_en(ilim_en), .tap(tap), .pgood(pgood)
    );
`else
    baulo_seq #(
        .VIN_SETTLE(VIN_SETTLE), .BIAS_CYCLES(BIAS_CYCLES), .VOK_CYCLES(VOK_CYCLES),
        .SOFT_MIN_CYCLES(SOFT_MIN_CYCLES), .RUN_CYCLES(RUN_CYCLES)
    ) dut (
        .clk(clk), .en(en), .vin_ok(vin_ok), .vout_ok(vout_ok), .vccd_ok(vccd_ok), .sel(sel),
        .bias_en(bias_en), .amp_en(amp_en), .ilim_en(ilim_en), .tap(tap), .pgood(pgood)
    );
`endif

    baulo_seq_model #(
        .VIN_SETTLE(VIN_SETTLE), .BIAS_CYCLES(BIAS_CYCLES), .VOK_CYCLES(VOK_CYCLES),
        .SOFT_MIN_CYCLES(SOFT_MIN_CYCLES), .RUN_CYCLES(RUN_CYCLES)
    ) model (
        .clk(clk), .en(en), .vin_ok(vin_ok), .vout_ok(vout_ok), .vccd_ok(vccd_ok), .sel(sel),
        .bias_en(), .amp_en(), .ilim_en(), .tap(), .pgood()
    );

    always #(PERIOD / 2) clk = ~clk;

    // Failure count
    int failures = 0;
    int checks = 0;
    bit armed = 1'b0;

    function automatic string state_name(input int state);
        case (state)
            IDLE: return "IDLE";
            BIAS: return "BIAS";
            SOFT: return "SOFT";
            RUN:  return "RUN";
            GOOD: return "GOOD";
            default: return "?";
        endcase
    endfunction

    // {bias_en, amp_en, ilim_en, pgood} in each state
    function automatic logic [3:0] enables_of(input int state);
        case (state)
            BIAS: return 4'b1010;
            SOFT: return 4'b1110;
            RUN:  return 4'b1100;
            GOOD: return 4'b1101;
            default: return 4'b0000;
        endcase
    endfunction

    function automatic logic [3:0] enables();
        return {bias_en, amp_en, ilim_en, pgood};
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition)
            fail(message);
    endtask

    task automatic compare(input string where);
        logic [6:0] seen, wanted;
        seen   = {bias_en, amp_en, ilim_en, pgood, tap};
        wanted = {model.bias_en, model.amp_en, model.ilim_en, model.pgood, model.tap};
        check(seen === wanted && !$isunknown(wanted),
              $sformatf("%s in %s: bias amp ilim pgood tap %b %b %b %b %b, model %b %b %b %b %b",
                        where, state_name(model.state), seen[6], seen[5], seen[4], seen[3], seen[2:0],
                        wanted[6], wanted[5], wanted[4], wanted[3], wanted[2:0]));
    endtask

    // Every cycle, in the clock's low phase
    always @(negedge clk)
        if (armed)
            compare("cycle");

    // Coverage
    // Each event is recorded with the model's state just before it.
    bit en_fell [5];
    bit en_rose [5];
    bit vin_fell [5];
    bit vccd_fell [5];
    bit vout_fell [5];
    bit sel_code [5][4];

    // Stimulus
    // Inputs change a quarter period after a rising edge unless a test moves
    // them into the low phase with half_cycle.
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic half_cycle();
        #(PERIOD / 2);
    endtask

    task automatic set_en(input logic level);
        if (en === 1'b1 && level === 1'b0) en_fell[model.state] = 1'b1;
        if (en === 1'b0 && level === 1'b1) en_rose[model.state] = 1'b1;
        en = level;
        #(SETTLE);
        compare($sformatf("EN %b", level));
    endtask

    task automatic set_vin(input logic level);
        if (vin_ok === 1'b1 && level === 1'b0) vin_fell[model.state] = 1'b1;
        vin_ok = level;
        #(SETTLE);
        compare($sformatf("VIN_OK %b", level));
    endtask

    task automatic set_vccd(input logic level);
        if (vccd_ok === 1'b1 && level === 1'b0) vccd_fell[model.state] = 1'b1;
        vccd_ok = level;
        #(SETTLE);
        compare($sformatf("VCCD_OK %b", level));
    endtask

    task automatic set_vout(input logic level);
        if (vout_ok === 1'b1 && level === 1'b0) vout_fell[model.state] = 1'b1;
        vout_ok = level;
        #(SETTLE);
        compare($sformatf("VOUT_OK %b", level));
    endtask

    task automatic set_sel(input logic [1:0] code);
        sel_code[model.state][code] = 1'b1;
        sel = code;
        #(SETTLE);
        compare($sformatf("SEL %b", code));
    endtask

    // Edge counts measured on the outputs alone
    // Steps one cycle at a time until the enables show the state; -1 if they
    // never do within the limit.
    task automatic edges_to(input int state, input int limit, output int edges);
        edges = -1;
        for (int k = 1; k <= limit && edges < 0; k++) begin
            cycles(1);
            if (enables() === enables_of(state))
                edges = k;
        end
    endtask

    task automatic expect_edges(input string what, input int state, input int expected);
        int edges;
        edges_to(state, expected + 20, edges);
        check(edges == expected, $sformatf("%s: %s after %0d edges, expected %0d", what, state_name(state), edges, expected));
    endtask

    task automatic expect_held(input string what, input int state, input int count);
        int held = 0;
        for (int k = 0; k < count; k++) begin
            if (enables() === enables_of(state))
                held++;
            cycles(1);
        end
        check(held == count, $sformatf("%s: %s held %0d of %0d cycles", what, state_name(state), held, count));
    endtask

    task automatic expect_off(input string what);
        check(enables() === 4'b0000, $sformatf("%s: enables %b, expected all low at once", what, enables()));
    endtask

    // Known starting points
    // Supplies up and counted, EN low, VOUT_OK low: IDLE, ready to start.
    task automatic to_ready();
        set_vout(1'b0);
        set_en(1'b0);
        if (vccd_ok !== 1'b1) set_vccd(1'b1);
        if (vin_ok !== 1'b1) set_vin(1'b1);
        if (!model.settled())
            cycles(WAKE_EDGES + 1);
        cycles(2);
        check(model.settled() && enables() === 4'b0000, "ready: not settled in IDLE");
    endtask

    // From ready, with EN raised, into a state and that many cycles into it
    // IDLE is left as soon as EN is high, before its synchroniser has passed it.
    task automatic reach(input int state, input int into);
        set_en(1'b1);
        if (state > IDLE) begin
            expect_edges("start", BIAS, EN_EDGES);
            if (state >= SOFT) expect_edges("start", SOFT, BIAS_CYCLES);
            if (state >= RUN) begin
                set_vout(1'b1);
                expect_edges("start", RUN, (SOFT_MIN_CYCLES > STEADY_EDGES) ? SOFT_MIN_CYCLES : STEADY_EDGES);
            end
            if (state >= GOOD) expect_edges("start", GOOD, RUN_CYCLES);
        end
        check(model.state == state, $sformatf("start: model in %s, expected %s", state_name(model.state), state_name(state)));
        if (into > 0)
            cycles(into);
    endtask

    // Cycles into each state where its events are applied
    function automatic int into_state(input int state);
        case (state)
            BIAS: return BIAS_CYCLES / 2;
            SOFT: return SOFT_MIN_CYCLES / 2;
            RUN:  return (RUN_CYCLES > 1) ? 1 : 0;
            GOOD: return 10;
            default: return 0;
        endcase
    endfunction

    // Main wake-up, with each interval measured
    task automatic wake_up();
        int soft_edges;

        set_en(1'b1);
        set_vout(1'b0);
        set_vccd(1'b0);
        set_vin(1'b0);
        cycles(3);
        set_vccd(1'b1);
        cycles(5);
        set_vin(1'b1);
        expect_edges("wake-up, VIN_OK to BIAS", BIAS, WAKE_EDGES);
        expect_edges("wake-up, BIAS to SOFT", SOFT, BIAS_CYCLES);

        // VOUT_OK late: SOFT lasts until it has been steady
        expect_held("wake-up, SOFT without VOUT_OK", SOFT, 2 * SOFT_MIN_CYCLES);
        set_vout(1'b1);
        expect_edges("wake-up, VOUT_OK to RUN", RUN, STEADY_EDGES);
        expect_edges("wake-up, RUN to GOOD", GOOD, RUN_CYCLES);
        expect_held("wake-up, GOOD", GOOD, 200);

        // VOUT_OK lost in GOOD, back at once: SOFT for its minimum
        set_vout(1'b0);
        expect_edges("VOUT_OK lost in GOOD", SOFT, LOSS_EDGES);
        set_vout(1'b1);
        soft_edges = (SOFT_MIN_CYCLES > STEADY_EDGES) ? SOFT_MIN_CYCLES : STEADY_EDGES;
        expect_edges("VOUT_OK back, SOFT to RUN", RUN, soft_edges);
        expect_edges("VOUT_OK back, RUN to GOOD", GOOD, RUN_CYCLES);

        // VOUT_OK lost in RUN
        set_vout(1'b0);
        expect_edges("VOUT_OK lost in GOOD", SOFT, LOSS_EDGES);
        set_vout(1'b1);
        expect_edges("VOUT_OK back", RUN, soft_edges);
        set_vout(1'b0);
        expect_edges("VOUT_OK lost in RUN", SOFT, LOSS_EDGES);
        check(model.seen[RUN][SOFT], "VOUT_OK lost in RUN: model did not leave RUN for SOFT");
    endtask

    // VOUT_OK pulses in SOFT, past its minimum
    // A pulse one cycle short of steady must leave the limit on; a steady one
    // releases it.
    task automatic vout_pulses();
        to_ready();
        reach(SOFT, SOFT_MIN_CYCLES + 2);
        if (VOK_CYCLES > 1) begin
            set_vout(1'b1);
            cycles(VOK_CYCLES - 1);
            set_vout(1'b0);
            expect_held("VOUT_OK pulse short of steady", SOFT, 10);
        end
        set_vout(1'b1);
        cycles(VOK_CYCLES);
        set_vout(1'b0);
        cycles(SYNC_STAGES + 1);
        check(enables() === enables_of(RUN), $sformatf("VOUT_OK pulse of %0d cycles: enables %b, expected RUN", VOK_CYCLES, enables()));
        expect_edges("VOUT_OK pulse ends in RUN", SOFT, 1);
    endtask

    // The settle count runs on while EN is low
    task automatic settle_with_en_low();
        set_en(1'b1);
        set_vin(1'b0);
        cycles(2);
        set_vin(1'b1);
        cycles(VIN_SETTLE / 2);
        set_en(1'b0);
        cycles(VIN_SETTLE / 4);
        set_en(1'b1);
        expect_edges("EN low during the settle count", BIAS, WAKE_EDGES - VIN_SETTLE / 2 - VIN_SETTLE / 4);

        set_en(1'b0);
        cycles(3 * VIN_SETTLE);
        set_en(1'b1);
        expect_edges("EN after the settle count", BIAS, EN_EDGES);
    endtask

    // VIN absent, VCCD present, and the other way round
    task automatic one_supply_absent();
        set_en(1'b1);
        set_vout(1'b1);
        set_vin(1'b0);
        set_vccd(1'b1);
        for (int code = 0; code < 4; code++) begin
            set_sel(code[1:0]);
            expect_held("VIN absent, VCCD present", IDLE, 2 * VIN_SETTLE);
            set_en(1'b0);
            cycles(3);
            set_en(1'b1);
        end
        set_vin(1'b1);
        expect_edges("VIN arrives last", BIAS, WAKE_EDGES);

        set_vccd(1'b0);
        expect_off("VCCD_OK lost, VIN present");
        expect_held("VCCD absent, VIN present", IDLE, 2 * VIN_SETTLE);
        set_vccd(1'b1);
        expect_edges("VCCD arrives last", BIAS, WAKE_EDGES);
        set_sel(2'b00);
    endtask

    // Events in each state
    task automatic en_in(input int state);
        string where;
        where = $sformatf("EN low in %s", state_name(state));
        to_ready();
        reach(state, into_state(state));
        set_en(1'b0);
        expect_off(where);
        expect_held(where, IDLE, 5);
        set_en(1'b1);
        expect_edges({where, ", EN back"}, BIAS, EN_EDGES);

        // EN low for less than a cycle
        where = $sformatf("EN glitch in %s", state_name(state));
        to_ready();
        reach(state, into_state(state));
        set_en(1'b0);
        expect_off(where);
        set_en(1'b1);
        expect_edges({where, ", EN back"}, BIAS, EN_EDGES);
    endtask

    task automatic supply_in(input int state, input bit vccd);
        string where;
        where = $sformatf("%s low in %s", vccd ? "VCCD_OK" : "VIN_OK", state_name(state));
        to_ready();
        reach(state, into_state(state));
        if (vccd) set_vccd(1'b0); else set_vin(1'b0);
        expect_off(where);
        expect_held(where, IDLE, 5);
        if (vccd) set_vccd(1'b1); else set_vin(1'b1);
        expect_edges({where, ", back"}, BIAS, WAKE_EDGES);
        set_en(1'b0);
    endtask

    task automatic sel_in(input int state);
        int per_code;
        to_ready();
        if (state == IDLE)
            set_en(1'b0);
        else
            reach(state, 0);
        // BIAS and RUN can be short, so their codes change within their first cycle.
        per_code = (state == BIAS || state == RUN) ? 0 : 2;
        for (int code = 0; code < 4; code++) begin
            set_sel(code[1:0]);
            if (per_code > 0) cycles(per_code);
        end
        set_sel(2'b11);
        set_sel(2'b00);
    endtask

    task automatic vout_in(input int state);
        string where;
        where = $sformatf("VOUT_OK lost in %s", state_name(state));
        to_ready();
        if (state == IDLE) begin
            set_vout(1'b1);
            cycles(SYNC_STAGES + VOK_CYCLES + 1);
        end else begin
            reach(state, (state == GOOD) ? into_state(GOOD) : 0);
        end
        if (state == BIAS || state == SOFT) begin
            set_vout(1'b1);
            cycles(1);
        end
        set_vout(1'b0);
        if (state == RUN || state == GOOD) begin
            expect_edges(where, SOFT, LOSS_EDGES);
            expect_held({where, ", no VOUT_OK"}, SOFT, 2 * SOFT_MIN_CYCLES);
        end else begin
            expect_held(where, state, 1);
        end
        set_en(1'b0);
    endtask

    // Seeded random inputs, each change at a random phase of the cycle
    // The rates let a wake-up reach GOOD most times between supply losses.
    integer seed = SEED;

    function automatic bit chance(input int one_in);
        return ($unsigned($random(seed)) % one_in) == 0;
    endfunction

    task automatic soak(input int count);
        for (int k = 0; k < count; k++) begin
            cycles(1);
            if (chance(2)) half_cycle();
            if (chance(vccd_ok ? 4000 : 20)) set_vccd(~vccd_ok);
            if (chance(vin_ok ? 2000 : 20)) set_vin(~vin_ok);
            if (chance(en ? 400 : 30)) set_en(~en);
            if (chance(vout_ok ? 150 : 20)) set_vout(~vout_ok);
            if (chance(100)) set_sel(2'($unsigned($random(seed))));
        end
    endtask

    // Coverage holes count as failures
    task automatic coverage();
        for (int state = IDLE; state <= GOOD; state++) begin
            check(en_fell[state], $sformatf("no EN fall in %s", state_name(state)));
            check(vin_fell[state], $sformatf("no VIN_OK fall in %s", state_name(state)));
            check(vccd_fell[state], $sformatf("no VCCD_OK fall in %s", state_name(state)));
            for (int code = 0; code < 4; code++)
                check(sel_code[state][code], $sformatf("no SEL %0d in %s", code, state_name(state)));
            if (state != IDLE)
                check(model.seen[state][IDLE], $sformatf("no return from %s to IDLE", state_name(state)));
        end
        check(en_rose[IDLE], "no EN rise in IDLE");
        check(vout_fell[RUN], "no VOUT_OK fall in RUN");
        check(vout_fell[GOOD], "no VOUT_OK fall in GOOD");
        check(model.seen[IDLE][BIAS], "no IDLE to BIAS");
        check(model.seen[BIAS][SOFT], "no BIAS to SOFT");
        check(model.seen[SOFT][RUN], "no SOFT to RUN");
        check(model.seen[RUN][GOOD], "no RUN to GOOD");
        check(model.seen[RUN][SOFT], "no RUN to SOFT");
        check(model.seen[GOOD][SOFT], "no GOOD to SOFT");
    endtask

    // Time limit
    // A hung test must not end as a pass: stop with an error past the cycles
    // that every test together needs.
    initial begin
        #(PERIOD * (RANDOM_CYCLES + 200 * (VIN_SETTLE + SOFT_MIN_CYCLES + 100)));
        $display("error: the testbench ran past its time limit");
        $fatal(1);
    end

    initial begin
        en = 1'bx;
        vin_ok = 1'bx;
        vout_ok = 1'bx;
        vccd_ok = 1'bx;
        sel = 2'b00;
        #(PERIOD / 4);
        en = 1'b0;
        vin_ok = 1'b0;
        vout_ok = 1'b0;
        vccd_ok = 1'b0;
        #(SETTLE);
        armed = 1'b1;
        compare("power-up clear");

        wake_up();
        vout_pulses();
        settle_with_en_low();
        one_supply_absent();

        for (int state = IDLE; state <= GOOD; state++) begin
            en_in(state);
            supply_in(state, 1'b0);
            supply_in(state, 1'b1);
            sel_in(state);
            vout_in(state);
        end

        // Supplies lost in IDLE while they were still counting
        to_ready();
        set_vin(1'b0);
        set_vin(1'b1);
        cycles(VIN_SETTLE / 2);
        set_vin(1'b0);
        set_vccd(1'b0);
        set_vin(1'b1);
        set_vccd(1'b1);
        set_en(1'b1);
        expect_edges("supplies lost while counting", BIAS, WAKE_EDGES);

        to_ready();
        soak(RANDOM_CYCLES);
        coverage();

        $display("summary failures %0d checks %0d", failures, checks);
        $finish;
    end

endmodule

`default_nettype wire
