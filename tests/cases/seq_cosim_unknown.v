// Drives the d_cosim wrapper before its start input, then with no clear, then with VCCD_OK low
`timescale 1ns / 1ps
module seq_cosim_unknown;
    // clk en vin_ok vout_ok vccd_ok sel0 sel1 start
    reg  [7:0] in = 8'b01111000;
    wire [7:0] out;

    baulo_seq_cosim dut (.in(in), .out(out));

    initial begin
        #5 $display("held %b %b", out[7:1], out[0]);
        in[0] = 1'b1;
        #5 $display("uncleared %b %b", out[7:1], out[0]);
        in[3] = 1'b0;
        #5 $display("cleared %b %b", out[7:1], out[0]);
        $finish;
    end
endmodule
