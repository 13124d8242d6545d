// baulo_seq netlist for ngspice's d_cosim: one input and one output vector
`timescale 1ns / 1ps
`default_nettype none

module baulo_seq_cosim (
    input  wire [7:0] in,
    output wire [7:0] out
);

    // d_cosim hands the first node of each vector to its highest bit
    wire clk     = in[7];
    wire en      = in[6];
    wire vin_ok  = in[5];
    wire vout_ok = in[4];
    wire vccd_ok = in[3];
    wire sel0    = in[2];
    wire sel1    = in[1];
    wire start   = in[0];

    wire       bias_en, amp_en, ilim_en, pgood;
    wire [2:0] tap;

    baulo_seq core (
        .clk(clk), .en(en), .vin_ok(vin_ok), .vout_ok(vout_ok), .vccd_ok(vccd_ok),
        .sel({sel1, sel0}),
        .bias_en(bias_en), .amp_en(amp_en), .ilim_en(ilim_en), .tap(tap), .pgood(pgood)
    );

    // Unknown flag
    // High while any output is x or z, so a bench can reject a run whose
    // registers never left their undefined power-up state.
    wire [6:0] outputs = {bias_en, amp_en, ilim_en, tap[0], tap[1], tap[2], pgood};
    wire       unknown = (^outputs) === 1'bx;

    // Output hold
    // d_cosim first steps Icarus one ngspice time point late, so a change made
    // before that point (the tap decoded from tied SEL pins, say) reaches ngspice
    // in the past, can be lost with a rejected step, and is never sent again.
    // Every output therefore stays at d_cosim's own start value, 0, until the
    // view's start input rises, an ordinary input event after that point.
    assign out = start ? {outputs, unknown} : 8'b0;

endmodule

`default_nettype wire
