// Known answer for the sequencer bench runner: two failures in seven checks
module seqbench_summary;
    initial begin
        $display("FAIL at 10.0 ns: first");
        $display("FAIL at 20.0 ns: second");
        $display("summary failures 2 checks 7");
        $finish;
    end
endmodule
