// baulo_seq netlist for ngspice's d_cosim: one input and one output vector
`timescale 1ns / 1ps
`default_nettype none

module baulo_seq_cosim (
    input  wire [6:0] in,
    output wire [7:0] out
);

    // d_cosim hands the first node of each vector to its highest bit
    wire clk     = in[6];
    wire en      = in[5];
    wire vin_ok  = in[4];
    wire vout_ok = in[3];
    wire vccd_ok = in[2];
    wire sel0    = in[1];
    wire sel1    = in[0];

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

    assign out = {outputs, unknown};

endmodule

`default_nettype wire
