// A testbench that does not compile
module seqbench_broken;
    initial begin
        $display("summary failures 0 checks 1")
    end
endmodule
