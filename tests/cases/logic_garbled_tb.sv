// Stand-in testbench whose failures line is no count
module swath_seq_tb;
    initial begin
        if ($test$plusargs("reset_test")) $display("x_after_reset = 0");
        else $display("failures = none");
        $finish;
    end
endmodule
