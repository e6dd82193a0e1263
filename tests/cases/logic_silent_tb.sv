// Stand-in testbench that ends without printing its figures
module swath_seq_tb;
    initial $finish;
endmodule
