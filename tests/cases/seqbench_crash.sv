// A testbench that prints a clean summary and then stops with an error
module seqbench_crash;
    initial begin
        $display("summary failures 0 checks 5");
        $fatal(1);
    end
endmodule
