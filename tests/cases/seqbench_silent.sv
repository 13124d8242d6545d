// A testbench that ends without a summary
module seqbench_silent;
    initial $finish;
endmodule
